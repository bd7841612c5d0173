* Hold follower
.subckt hold_follower in out vbp vdd vss

* source follower, eight units
* Each unit is four 11.25 um fingers, 360 um in all, so Vsg stays at 0.55 V at ss, 0 C and 1 mA.
* Every finger is its own device once drawn, and draws its own L. Fingers of 22.5 um raised Vsg by
* 75 mV at typical and took the source's headroom from 0.286 to 0.207 V.
* L is 0.25 um, not 0.3 um. The gate capacitance is seen through the follower's own output lag,
* and at 0.3 um it slowed the settling of the held sample enough to cost about 8 dB of SFDR at slow_cold.
XMF1 vss in out out sg13_lv_pmos w=45u l=0.25u ng=4
XMF2 vss in out out sg13_lv_pmos w=45u l=0.25u ng=4
XMF3 vss in out out sg13_lv_pmos w=45u l=0.25u ng=4
XMF4 vss in out out sg13_lv_pmos w=45u l=0.25u ng=4
XMF5 vss in out out sg13_lv_pmos w=45u l=0.25u ng=4
XMF6 vss in out out sg13_lv_pmos w=45u l=0.25u ng=4
XMF7 vss in out out sg13_lv_pmos w=45u l=0.25u ng=4
XMF8 vss in out out sg13_lv_pmos w=45u l=0.25u ng=4

* current source, ten units
* Each unit is four 15 um fingers, the bias diode's own unit. Above about 15 um a finger's threshold
* rises steeply in the kit's model (130 mV at 30 um), outside what it was fitted to, so no PMOS
* finger of the stage is wider.
* L is 0.5 um. A longer source keeps more of its current at the positive peak, but its drain and
* overlap capacitance on out slow the follower by more than that gains.
XMS1 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMS2 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMS3 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMS4 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMS5 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMS6 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMS7 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMS8 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMS9 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMS10 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4

.ends hold_follower
