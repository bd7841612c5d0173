* Clock receiver
.subckt clock_buffer clk out vdd vss

* receiver inverter, rising edge
* The rising output is the sampling edge. It is split into 16 instances because the kit draws
* the L of each instance whatever its width, so one wide device would carry its whole L draw.
XMP1 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u                 ; drives about 50 fF of delay cell gate and route in under 15 ps
XMP2 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP3 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP4 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP5 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP6 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP7 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP8 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP9 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP10 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP11 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP12 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP13 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP14 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP15 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u
XMP16 out clk vdd vdd sg13_lv_pmos w=1u l=0.2u

* receiver inverter, falling edge
XMN1 out clk vss vss sg13_lv_nmos w=2u l=0.2u                 ; half the PMOS width for a centred trip point
XMN2 out clk vss vss sg13_lv_nmos w=2u l=0.2u
XMN3 out clk vss vss sg13_lv_nmos w=2u l=0.2u
XMN4 out clk vss vss sg13_lv_nmos w=2u l=0.2u

.ends clock_buffer
