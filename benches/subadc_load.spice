* Sub-ADC input, one side
.subckt subadc_load in held hold vdd vss

* invert hold for the switch, then again for the dummy
XMPI holdb hold vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6        ; swings the 70 fF sampling PMOS gate in about 15 ps
XMNI holdb hold vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XMPD dummyb holdb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3       ; half of XMPI, for the half-size dummy
XMND dummyb holdb vss vss sg13_lv_nmos w=3u l=0.13u

* sampling switch
* The follower output sits between 0.58 and 0.98 V over the corners, where an NMOS barely
* conducts, so the switch is a PMOS alone.
XMP held holdb in vdd sg13_lv_pmos w=54u l=0.13u ng=18         ; 8-bit settling of a full-scale step to 0.72 V within 0.6 ns at slow_cold

* feedthrough dummy
* The dummy turns on as the switch turns off. Without it the gate edge lifts the held sample
* by about 90 mV through the overlap capacitance.
XMPX held dummyb held vdd sg13_lv_pmos w=27u l=0.13u ng=9      ; half of XMP, source and drain both on held

* sampling capacitor
XCH held vss cap_cmim w=10u l=10u                              ; 150 fF

* wire loads
XCW1 held vss cparasitic c=3f
XCW2 holdb vss cparasitic c=2f
XCW3 dummyb vss cparasitic c=2f

.ends subadc_load
