* Starved delay cell
.subckt delay_cell in out vctrl vdd vss

* fast edge
XMP out in vdd vdd sg13_lv_pmos w=12u l=0.2u ng=4            ; the track-start edge, not trimmed, lifts about 100 fF in 40 ps

* starved edge
* Jitter goes as the square root of the output capacitance over the edge current, so the
* NMOS path is made strong rather than the load small. Every device of this edge is split into
* 16 instances, so that their L draws average out.
XMN1 out in tail vss sg13_lv_nmos w=1u l=0.2u                 ; switch only, drops little of the tail voltage
XMN2 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN3 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN4 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN5 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN6 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN7 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN8 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN9 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN10 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN11 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN12 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN13 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN14 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN15 out in tail vss sg13_lv_nmos w=1u l=0.2u
XMN16 out in tail vss sg13_lv_nmos w=1u l=0.2u

* fixed tail path
XMS1 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u              ; 45 fs at slow_cold from about 1.5 mA of edge current
XMS2 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS3 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS4 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS5 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS6 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS7 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS8 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS9 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS10 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS11 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS12 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS13 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS14 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS15 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u
XMS16 tail vdd vss vss sg13_lv_nmos w=0.5u l=0.2u

* trimmed tail path
XMW1 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u           ; 8 to 11 ps of range against a skew sigma near 1.5 ps
XMW2 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW3 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW4 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW5 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW6 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW7 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW8 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW9 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW10 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW11 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW12 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW13 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW14 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW15 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u
XMW16 tail vctrl vss vss sg13_lv_nmos w=0.75u l=0.2u

.ends delay_cell
