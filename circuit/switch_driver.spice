* Switch driver with non-overlap
.subckt switch_driver d trk trkb hold vdd vss

* closing-edge delay
* The track-start edge waits for dd, so this channel closes only after the other has opened.
XMP1 d1 d vdd vdd sg13_lv_pmos w=2u l=0.2u            ; light load on the delay cell
XMN1 d1 d vss vss sg13_lv_nmos w=1u l=0.2u
XMP2 dd d1 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2       ; with d1, sets the non-overlap time
XMN2 dd d1 vss vss sg13_lv_nmos w=2u l=0.2u

* sampling-edge gate
* trkb rises straight from the fall of d, so the sampling edge skips the delay
XMPA trkb d vdd vdd sg13_lv_pmos w=10u l=0.2u ng=4     ; fast rise on 70 fF, a slow stage here turns its mismatch into skew
XMPB trkb dd vdd vdd sg13_lv_pmos w=10u l=0.2u ng=4
XMNA trkb d nand vss sg13_lv_nmos w=6u l=0.2u ng=2     ; stacked pair, twice the single width
XMNB nand dd vss vss sg13_lv_nmos w=6u l=0.2u ng=2

* track phase
XMP3 trk trkb vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
XMN3 trk trkb vss vss sg13_lv_nmos w=2u l=0.2u

* sub-ADC hold clock
* hold falls one stage after d rises, ahead of the delayed track start
XMP4 hold d vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2      ; drives two sub-ADC switches and the output route
XMN4 hold d vss vss sg13_lv_nmos w=1.5u l=0.2u

.ends switch_driver
