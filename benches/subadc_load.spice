* Sub-ADC input, one side
.subckt subadc_load in held hold vdd vss

* bottom-plate reference
* A bench source, as the sub-ADC's own reference would be. It sits above the highest follower
* output at every corner, so held stays above vss and the plate switch never leaks.
VREF ref vss 1.05

* phases from hold
* held opens two stages after the fall of hold and the input plate one stage later. The slow rise of
* clamp lets the reset release the input plate before held is grounded again, so the input plate
* lands near the last sample and the follower sees a small reconnect kick.
XMP1 holdb hold vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2          ; light load on hold
XMN1 holdb hold vss vss sg13_lv_nmos w=3u l=0.13u
XMP2 clamp holdb vdd vdd sg13_lv_pmos w=1u l=0.13u              ; slow rise
XMN2 clamp holdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2         ; fast fall, the sampling edge
XMP3 track clamp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2         ; drives the input switch gates
XMN3 track clamp vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* reset phase, low while hold is low and the input switch is off
XMP4 reset holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMP5 reset track vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN4 reset holdb nand vss sg13_lv_nmos w=4u l=0.13u ng=2
XMN5 nand track vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* sampling plate switch
* Four instances average the kit's L draw on the injected charge. held is at vss whenever they
* conduct, so that charge does not follow the signal.
XMS1 held clamp vss vss sg13_lv_nmos w=1u l=0.13u               ; four together settle held within 25 ps on 150 fF
XMS2 held clamp vss vss sg13_lv_nmos w=1u l=0.13u               ; one quarter of the plate switch
XMS3 held clamp vss vss sg13_lv_nmos w=1u l=0.13u               ; one quarter of the plate switch
XMS4 held clamp vss vss sg13_lv_nmos w=1u l=0.13u               ; one quarter of the plate switch

* input plate switch
* The follower output sits between 0.58 and 0.98 V over the corners, where an NMOS barely
* conducts, so the switch is a PMOS alone. It opens after held floats, so its own injection
* does not reach the sample.
XMI1 plate track in vdd sg13_lv_pmos w=6u l=0.13u ng=2          ; six together about 60 ohm, well below the follower's own settling
XMI2 plate track in vdd sg13_lv_pmos w=6u l=0.13u ng=2          ; one sixth of the input switch
XMI3 plate track in vdd sg13_lv_pmos w=6u l=0.13u ng=2          ; one sixth of the input switch
XMI4 plate track in vdd sg13_lv_pmos w=6u l=0.13u ng=2          ; one sixth of the input switch
XMI5 plate track in vdd sg13_lv_pmos w=6u l=0.13u ng=2          ; one sixth of the input switch
XMI6 plate track in vdd sg13_lv_pmos w=6u l=0.13u ng=2          ; one sixth of the input switch

* input plate reset
XMR plate reset ref vdd sg13_lv_pmos w=12u l=0.13u ng=4         ; settles the plate within 0.2 ns of the fall of hold

* sampling capacitor
XCH plate held cap_cmim w=10u l=10u                             ; 150 fF

* wire loads
XCW1 held vss cparasitic c=3f
XCW2 plate vss cparasitic c=3f
XCW3 holdb vss cparasitic c=2f
XCW4 clamp vss cparasitic c=2f
XCW5 track vss cparasitic c=3f
XCW6 reset vss cparasitic c=2f

.ends subadc_load
