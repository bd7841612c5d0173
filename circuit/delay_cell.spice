* Starved delay cell
.subckt delay_cell in out vctrl vdd vss

* fast edge
XMP out in vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2      ; the track-start edge, not trimmed

* starved edge
* Jitter goes as the square root of the output capacitance over the edge current, so the
* NMOS path is made strong rather than the load small.
XMN out in tail vss sg13_lv_nmos w=16u l=0.2u ng=4    ; switch only, drops little of the tail voltage
XMS tail vdd vss vss sg13_lv_nmos w=8u l=0.2u ng=2    ; fixed path, 45 fs at slow_cold from about 1.5 mA of edge current
XMW tail vctrl vss vss sg13_lv_nmos w=12u l=0.2u ng=3 ; trimmed path, 8 to 11 ps of range against a skew sigma near 1.5 ps

.ends delay_cell
