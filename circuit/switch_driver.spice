* Switch driver with non-overlap
.subckt switch_driver d trk trkb hold vdd vss

* edge buffer
* The first inverter is the only gate load on the starved node, so the stages below switch their
* large gates from a sharp edge. Its devices are sized by area for a small Vth draw, because the
* slow starved edge turns every millivolt of its trip point into about 50 fs.
XMQP dq d vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4             ; 3.2 um2, pulls dq up at the sampling edge
XMQN dq d vss vss sg13_lv_nmos w=8u l=0.4u ng=2              ; 3.2 um2
XMRP df dq vdd vdd sg13_lv_pmos w=12u l=0.2u ng=4            ; track-start edge onto about 100 fF of driver gates
XMRN df dq vss vss sg13_lv_nmos w=16u l=0.2u ng=4            ; 3.2 um2, the sampling edge onto the driver

* closing-edge delay
* The track-start edge waits for dd, so this channel closes only after the other has opened.
XMP1 d1 df vdd vdd sg13_lv_pmos w=2u l=0.2u                   ; light load on the delay cell
XMN1 d1 df vss vss sg13_lv_nmos w=6u l=0.2u ng=2              ; fast fall of d1 at the track start
XMP2 dd d1 vdd vdd sg13_lv_pmos w=12u l=0.2u ng=4            ; with d1, adds about 40 ps to the non-overlap
XMN2 dd d1 vss vss sg13_lv_nmos w=2u l=0.2u

* sampling-edge gate
* trkb rises straight from the fall of df, so the sampling edge skips the delay. At 0.2 um a 2 nm
* L draw moves the PMOS current by 0.8%, and this edge moves by about 1 ps for each percent, so
* the pull-up is drawn as 16 fingers that the extracted netlist keeps as devices with their own
* draws.
XMPA trkb df vdd vdd sg13_lv_pmos w=16u l=0.2u ng=16           ; fast rise on about 150 fF of discharge gates
XMPB trkb dd vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2           ; holds trkb once dd falls
XMNA trkb df nand vss sg13_lv_nmos w=12u l=0.2u ng=4          ; stacked pair, pulls about 150 fF down at the track start
XMNB nand dd vss vss sg13_lv_nmos w=12u l=0.2u ng=4

* track phase
XMP3 trk trkb vdd vdd sg13_lv_pmos w=12u l=0.2u ng=4         ; starts the bootstrap gate rise
XMN3A trk trkb vss vss sg13_lv_nmos w=6u l=0.2u ng=2         ; lifts pgate soon after the discharge starts
XMN3B trk trkb vss vss sg13_lv_nmos w=6u l=0.2u ng=2

* sub-ADC hold clock
* hold falls one stage after df rises, ahead of the delayed track start
XMP4 hold df vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2            ; drives two sub-ADC switches and the output route
XMN4 hold df vss vss sg13_lv_nmos w=1.5u l=0.2u

.ends switch_driver
