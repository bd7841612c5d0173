* Switch driver
.subckt switch_driver d trk trkb hold vdd vss

* edge buffer
XMQP dq d vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8
XMQN dq d vss vss sg13_lv_nmos w=12u l=0.3u ng=2
XMRP df dq vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4
XMRN df dq vss vss sg13_lv_nmos w=16u l=0.2u ng=4

* sampling-edge gate
XMPA trkb df vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
XMNA trkb df vss vss sg13_lv_nmos w=12u l=0.2u ng=4

* track phase
XMP3A trkp trkb vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4
XMP3B trk dq trkp vdd sg13_lv_pmos w=24u l=0.2u ng=4
XMN3A trk dq vss vss sg13_lv_nmos w=8u l=0.2u ng=2
XMN3B trk trkb vss vss sg13_lv_nmos w=2u l=0.2u

* sub-ADC hold clock
XMP4 hold df vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2
XMN4 hold df vss vss sg13_lv_nmos w=1.5u l=0.2u

.ends switch_driver
