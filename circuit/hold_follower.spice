* Hold follower
.subckt hold_follower in out vbp vdd vss

* source follower
* Sixteen instances, each with its own length draw, average the 2 nm sigma of L per device.
* L is 0.25 um, not 0.3 um. The gate capacitance is seen through the follower's own output lag,
* and at 0.3 um it slowed the settling of the held sample enough to cost about 8 dB of SFDR at slow_cold.
XMF1 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4          ; 360 um in all, Vsg 0.55 V at ss, 0 C and 1 mA
XMF2 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4          ; one sixteenth of the follower
XMF3 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4          ; one sixteenth of the follower
XMF4 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4          ; one sixteenth of the follower
XMF5 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4          ; one sixteenth of the follower
XMF6 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4          ; one sixteenth of the follower
XMF7 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4          ; one sixteenth of the follower
XMF8 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4          ; one sixteenth of the follower
XMF9 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4          ; one sixteenth of the follower
XMF10 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4         ; one sixteenth of the follower
XMF11 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4         ; one sixteenth of the follower
XMF12 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4         ; one sixteenth of the follower
XMF13 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4         ; one sixteenth of the follower
XMF14 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4         ; one sixteenth of the follower
XMF15 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4         ; one sixteenth of the follower
XMF16 vss in out out sg13_lv_pmos w=22.5u l=0.25u ng=4         ; one sixteenth of the follower

* current source, ten bias units
* L is 0.5 um. A longer source keeps more of its current at the positive peak, but its drain and
* overlap capacitance on out slow the follower by more than that gains.
XMS1 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12           ; unit of bias, 100 uA
XMS2 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12           ; unit of bias, 100 uA
XMS3 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12           ; unit of bias, 100 uA
XMS4 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12           ; unit of bias, 100 uA
XMS5 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12           ; unit of bias, 100 uA
XMS6 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12           ; unit of bias, 100 uA
XMS7 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12           ; unit of bias, 100 uA
XMS8 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12           ; unit of bias, 100 uA
XMS9 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12           ; unit of bias, 100 uA
XMS10 out vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12          ; unit of bias, 100 uA

* wire loads
* The follower n-well rides on out, so its capacitance to the substrate is counted here.
XCW1 out vss cparasitic c=60f                                  ; about 450 um2 of n-well and the output route
XCW2 in vss cparasitic c=3f

.ends hold_follower
