* Starved delay cell
.subckt delay_cell in out vctrl vdd vss

* fast edge
XMP out in vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4            ; the track-start edge, not trimmed, lifts about 100 fF in 40 ps

* starved edge
* Jitter goes as the square root of the output capacitance over the edge current, so the
* NMOS path is made strong rather than the load small. The switch is drawn as eight fingers that
* share their drains, and the extracted netlist keeps each finger as a device with its own L
* draw, which averages the draw that the slow input edge turns into skew.
XMN out in tail vss sg13_lv_nmos w=58u l=0.2u ng=10           ; switch only

* tail paths
* Both tail devices are drawn at L 1 um. Their L draw is then a fifth of that at 0.2 um and their
* larger area cuts the Vth draw, which at the low gate drive of XMW dominates the skew.
XMS tail vdd vss vss sg13_lv_nmos w=116u l=1u ng=6             ; fixed path
XMW tail vctrl vss vss sg13_lv_nmos w=144u l=1u ng=6          ; trimmed path

* node charge
* The starved node keeps its charge on a linear, well-matched capacitor rather than on gates.
XCL out vss cap_cmim w=6.5u l=6.5u                             ; about 65 fF

.ends delay_cell
