* Sub-ADC input, one side
.subckt subadc_load in held hold vdd vss

* hold complement
XMPI holdb hold vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4         ; swings the 50 fF sampling PMOS gate in about 15 ps
XMNI holdb hold vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* sampling switch
* The follower output sits between 0.72 and 0.98 V at slow_cold, where the NMOS barely conducts,
* so the PMOS alone is sized for settling.
XMP held holdb in vdd sg13_lv_pmos w=36u l=0.13u ng=12         ; 360 ohm at 0.72 V and slow_cold, 8-bit settling in about 0.45 ns
XMN held hold in vss sg13_lv_nmos w=4u l=0.13u ng=2            ; helps only at the low end of the fast_hot output range

* sampling capacitor
XCH held vss cap_cmim w=10u l=10u                              ; 150 fF

* wire loads
XCW1 held vss cparasitic c=3f
XCW2 holdb vss cparasitic c=2f

.ends subadc_load
