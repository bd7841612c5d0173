* Clock receiver
.subckt clock_buffer clk out vdd vss

* receiver inverter, rising edge
* The rising output is the sampling edge. Its PMOS is drawn at L 0.4 um, where a 2 nm L draw moves
* the current by 0.4% against 0.8% at 0.2 um, and split into 8 instances that draw separately.
* They are drawn as 8 separate devices, so the extracted netlist keeps them apart.
XMP1 out clk vdd vdd sg13_lv_pmos w=7u l=0.4u
XMP2 out clk vdd vdd sg13_lv_pmos w=7u l=0.4u
XMP3 out clk vdd vdd sg13_lv_pmos w=7u l=0.4u
XMP4 out clk vdd vdd sg13_lv_pmos w=7u l=0.4u
XMP5 out clk vdd vdd sg13_lv_pmos w=7u l=0.4u
XMP6 out clk vdd vdd sg13_lv_pmos w=7u l=0.4u
XMP7 out clk vdd vdd sg13_lv_pmos w=7u l=0.4u
XMP8 out clk vdd vdd sg13_lv_pmos w=7u l=0.4u

* receiver inverter, falling edge
XMN out clk vss vss sg13_lv_nmos w=16u l=0.2u ng=4             ; with the 56 um of PMOS the trip point is 0.55 to 0.57 V

.ends clock_buffer
