* Starved delay cell
.subckt delay_cell in out vctrl vdd vss

* fast edge
XMP out in vdd vdd sg13_lv_pmos w=12u l=0.2u ng=4            ; the track-start edge, not trimmed, lifts about 100 fF in 40 ps

* starved edge
* Jitter goes as the square root of the output capacitance over the edge current, so the
* NMOS path is made strong rather than the load small.
XMN1 out in tail vss sg13_lv_nmos w=2u l=0.2u                 ; switch only, split 8 ways because its L draw sits on a slow input edge
XMN2 out in tail vss sg13_lv_nmos w=2u l=0.2u
XMN3 out in tail vss sg13_lv_nmos w=2u l=0.2u
XMN4 out in tail vss sg13_lv_nmos w=2u l=0.2u
XMN5 out in tail vss sg13_lv_nmos w=2u l=0.2u
XMN6 out in tail vss sg13_lv_nmos w=2u l=0.2u
XMN7 out in tail vss sg13_lv_nmos w=2u l=0.2u
XMN8 out in tail vss sg13_lv_nmos w=2u l=0.2u

* tail paths
* Both tail devices are drawn at L 1 um. Their L draw is then a fifth of that at 0.2 um and their
* larger area cuts the Vth draw, which at the low gate drive of XMW dominates the skew.
XMS tail vdd vss vss sg13_lv_nmos w=36u l=1u ng=4             ; fixed path, keeps the jitter under 60 fs at slow_cold and code 0
XMW tail vctrl vss vss sg13_lv_nmos w=40u l=1u ng=6           ; trimmed path, 6.2 ps of range at fast_hot with 2.4 ps above code 32

.ends delay_cell
