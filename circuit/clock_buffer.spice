* Clock receiver
.subckt clock_buffer clk out vdd vss

* receiver inverter
* L of 0.2 um halves the Vt spread of minimum length, so the two phases skew less
XMP out clk vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4   ; drives about 25 fF of delay cell gate and route in under 15 ps
XMN out clk vss vss sg13_lv_nmos w=4u l=0.2u ng=2   ; half the PMOS width for a centred trip point

.ends clock_buffer
