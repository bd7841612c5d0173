* Delay-line DAC
.subckt delay_dac code5 code4 code3 code2 code1 code0 vctrl vdd vss
+ params: lbot=14.6u ltop=40.8u

* bias the string
XRBOT tap0 vss vss rppd w=1u l={lbot} ; puts code 0 at 0.18 vdd, near the trimmed NMOS's threshold at every corner
* 64 units of 109 ohm, 6.1 mV step at 56 uA
XRU1 tap0 tap1 vss rppd w=4u l=1.41u
XRU2 tap1 tap2 vss rppd w=4u l=1.41u
XRU3 tap2 tap3 vss rppd w=4u l=1.41u
XRU4 tap3 tap4 vss rppd w=4u l=1.41u
XRU5 tap4 tap5 vss rppd w=4u l=1.41u
XRU6 tap5 tap6 vss rppd w=4u l=1.41u
XRU7 tap6 tap7 vss rppd w=4u l=1.41u
XRU8 tap7 tap8 vss rppd w=4u l=1.41u
XRU9 tap8 tap9 vss rppd w=4u l=1.41u
XRU10 tap9 tap10 vss rppd w=4u l=1.41u
XRU11 tap10 tap11 vss rppd w=4u l=1.41u
XRU12 tap11 tap12 vss rppd w=4u l=1.41u
XRU13 tap12 tap13 vss rppd w=4u l=1.41u
XRU14 tap13 tap14 vss rppd w=4u l=1.41u
XRU15 tap14 tap15 vss rppd w=4u l=1.41u
XRU16 tap15 tap16 vss rppd w=4u l=1.41u
XRU17 tap16 tap17 vss rppd w=4u l=1.41u
XRU18 tap17 tap18 vss rppd w=4u l=1.41u
XRU19 tap18 tap19 vss rppd w=4u l=1.41u
XRU20 tap19 tap20 vss rppd w=4u l=1.41u
XRU21 tap20 tap21 vss rppd w=4u l=1.41u
XRU22 tap21 tap22 vss rppd w=4u l=1.41u
XRU23 tap22 tap23 vss rppd w=4u l=1.41u
XRU24 tap23 tap24 vss rppd w=4u l=1.41u
XRU25 tap24 tap25 vss rppd w=4u l=1.41u
XRU26 tap25 tap26 vss rppd w=4u l=1.41u
XRU27 tap26 tap27 vss rppd w=4u l=1.41u
XRU28 tap27 tap28 vss rppd w=4u l=1.41u
XRU29 tap28 tap29 vss rppd w=4u l=1.41u
XRU30 tap29 tap30 vss rppd w=4u l=1.41u
XRU31 tap30 tap31 vss rppd w=4u l=1.41u
XRU32 tap31 tap32 vss rppd w=4u l=1.41u
XRU33 tap32 tap33 vss rppd w=4u l=1.41u
XRU34 tap33 tap34 vss rppd w=4u l=1.41u
XRU35 tap34 tap35 vss rppd w=4u l=1.41u
XRU36 tap35 tap36 vss rppd w=4u l=1.41u
XRU37 tap36 tap37 vss rppd w=4u l=1.41u
XRU38 tap37 tap38 vss rppd w=4u l=1.41u
XRU39 tap38 tap39 vss rppd w=4u l=1.41u
XRU40 tap39 tap40 vss rppd w=4u l=1.41u
XRU41 tap40 tap41 vss rppd w=4u l=1.41u
XRU42 tap41 tap42 vss rppd w=4u l=1.41u
XRU43 tap42 tap43 vss rppd w=4u l=1.41u
XRU44 tap43 tap44 vss rppd w=4u l=1.41u
XRU45 tap44 tap45 vss rppd w=4u l=1.41u
XRU46 tap45 tap46 vss rppd w=4u l=1.41u
XRU47 tap46 tap47 vss rppd w=4u l=1.41u
XRU48 tap47 tap48 vss rppd w=4u l=1.41u
XRU49 tap48 tap49 vss rppd w=4u l=1.41u
XRU50 tap49 tap50 vss rppd w=4u l=1.41u
XRU51 tap50 tap51 vss rppd w=4u l=1.41u
XRU52 tap51 tap52 vss rppd w=4u l=1.41u
XRU53 tap52 tap53 vss rppd w=4u l=1.41u
XRU54 tap53 tap54 vss rppd w=4u l=1.41u
XRU55 tap54 tap55 vss rppd w=4u l=1.41u
XRU56 tap55 tap56 vss rppd w=4u l=1.41u
XRU57 tap56 tap57 vss rppd w=4u l=1.41u
XRU58 tap57 tap58 vss rppd w=4u l=1.41u
XRU59 tap58 tap59 vss rppd w=4u l=1.41u
XRU60 tap59 tap60 vss rppd w=4u l=1.41u
XRU61 tap60 tap61 vss rppd w=4u l=1.41u
XRU62 tap61 tap62 vss rppd w=4u l=1.41u
XRU63 tap62 tap63 vss rppd w=4u l=1.41u
XRU64 tap63 top vss rppd w=4u l=1.41u
XRTOP top vdd vss rppd w=1u l={ltop} ; puts code 63 at 0.50 vdd, 0.32 vdd above code 0

* invert the code bits
* small devices, the code bits are static
XMINVP0 code0_b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMINVN0 code0_b code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMINVP1 code1_b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMINVN1 code1_b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMINVP2 code2_b code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMINVN2 code2_b code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMINVP3 code3_b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMINVN3 code3_b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMINVP4 code4_b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMINVN4 code4_b code4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMINVP5 code5_b code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMINVN5 code5_b code5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* Every tap lies below 0.63 V, so NMOS pass devices with their gates at vdd serve every branch.
* Each pass device's on-resistance is at most 37k at slow_cold.
* select within tap pairs
XM1_0 sel1_0 code0_b tap0 vss sg13_lv_nmos w=1u l=0.13u
XM1_1 sel1_0 code0 tap1 vss sg13_lv_nmos w=1u l=0.13u
XM1_2 sel1_1 code0_b tap2 vss sg13_lv_nmos w=1u l=0.13u
XM1_3 sel1_1 code0 tap3 vss sg13_lv_nmos w=1u l=0.13u
XM1_4 sel1_2 code0_b tap4 vss sg13_lv_nmos w=1u l=0.13u
XM1_5 sel1_2 code0 tap5 vss sg13_lv_nmos w=1u l=0.13u
XM1_6 sel1_3 code0_b tap6 vss sg13_lv_nmos w=1u l=0.13u
XM1_7 sel1_3 code0 tap7 vss sg13_lv_nmos w=1u l=0.13u
XM1_8 sel1_4 code0_b tap8 vss sg13_lv_nmos w=1u l=0.13u
XM1_9 sel1_4 code0 tap9 vss sg13_lv_nmos w=1u l=0.13u
XM1_10 sel1_5 code0_b tap10 vss sg13_lv_nmos w=1u l=0.13u
XM1_11 sel1_5 code0 tap11 vss sg13_lv_nmos w=1u l=0.13u
XM1_12 sel1_6 code0_b tap12 vss sg13_lv_nmos w=1u l=0.13u
XM1_13 sel1_6 code0 tap13 vss sg13_lv_nmos w=1u l=0.13u
XM1_14 sel1_7 code0_b tap14 vss sg13_lv_nmos w=1u l=0.13u
XM1_15 sel1_7 code0 tap15 vss sg13_lv_nmos w=1u l=0.13u
XM1_16 sel1_8 code0_b tap16 vss sg13_lv_nmos w=1u l=0.13u
XM1_17 sel1_8 code0 tap17 vss sg13_lv_nmos w=1u l=0.13u
XM1_18 sel1_9 code0_b tap18 vss sg13_lv_nmos w=1u l=0.13u
XM1_19 sel1_9 code0 tap19 vss sg13_lv_nmos w=1u l=0.13u
XM1_20 sel1_10 code0_b tap20 vss sg13_lv_nmos w=1u l=0.13u
XM1_21 sel1_10 code0 tap21 vss sg13_lv_nmos w=1u l=0.13u
XM1_22 sel1_11 code0_b tap22 vss sg13_lv_nmos w=1u l=0.13u
XM1_23 sel1_11 code0 tap23 vss sg13_lv_nmos w=1u l=0.13u
XM1_24 sel1_12 code0_b tap24 vss sg13_lv_nmos w=1u l=0.13u
XM1_25 sel1_12 code0 tap25 vss sg13_lv_nmos w=1u l=0.13u
XM1_26 sel1_13 code0_b tap26 vss sg13_lv_nmos w=1u l=0.13u
XM1_27 sel1_13 code0 tap27 vss sg13_lv_nmos w=1u l=0.13u
XM1_28 sel1_14 code0_b tap28 vss sg13_lv_nmos w=1u l=0.13u
XM1_29 sel1_14 code0 tap29 vss sg13_lv_nmos w=1u l=0.13u
XM1_30 sel1_15 code0_b tap30 vss sg13_lv_nmos w=1u l=0.13u
XM1_31 sel1_15 code0 tap31 vss sg13_lv_nmos w=1u l=0.13u
XM1_32 sel1_16 code0_b tap32 vss sg13_lv_nmos w=1u l=0.13u
XM1_33 sel1_16 code0 tap33 vss sg13_lv_nmos w=1u l=0.13u
XM1_34 sel1_17 code0_b tap34 vss sg13_lv_nmos w=1u l=0.13u
XM1_35 sel1_17 code0 tap35 vss sg13_lv_nmos w=1u l=0.13u
XM1_36 sel1_18 code0_b tap36 vss sg13_lv_nmos w=1u l=0.13u
XM1_37 sel1_18 code0 tap37 vss sg13_lv_nmos w=1u l=0.13u
XM1_38 sel1_19 code0_b tap38 vss sg13_lv_nmos w=1u l=0.13u
XM1_39 sel1_19 code0 tap39 vss sg13_lv_nmos w=1u l=0.13u
XM1_40 sel1_20 code0_b tap40 vss sg13_lv_nmos w=1u l=0.13u
XM1_41 sel1_20 code0 tap41 vss sg13_lv_nmos w=1u l=0.13u
XM1_42 sel1_21 code0_b tap42 vss sg13_lv_nmos w=1u l=0.13u
XM1_43 sel1_21 code0 tap43 vss sg13_lv_nmos w=1u l=0.13u
XM1_44 sel1_22 code0_b tap44 vss sg13_lv_nmos w=1u l=0.13u
XM1_45 sel1_22 code0 tap45 vss sg13_lv_nmos w=1u l=0.13u
XM1_46 sel1_23 code0_b tap46 vss sg13_lv_nmos w=1u l=0.13u
XM1_47 sel1_23 code0 tap47 vss sg13_lv_nmos w=1u l=0.13u
XM1_48 sel1_24 code0_b tap48 vss sg13_lv_nmos w=1u l=0.13u
XM1_49 sel1_24 code0 tap49 vss sg13_lv_nmos w=1u l=0.13u
XM1_50 sel1_25 code0_b tap50 vss sg13_lv_nmos w=1u l=0.13u
XM1_51 sel1_25 code0 tap51 vss sg13_lv_nmos w=1u l=0.13u
XM1_52 sel1_26 code0_b tap52 vss sg13_lv_nmos w=1u l=0.13u
XM1_53 sel1_26 code0 tap53 vss sg13_lv_nmos w=1u l=0.13u
XM1_54 sel1_27 code0_b tap54 vss sg13_lv_nmos w=1u l=0.13u
XM1_55 sel1_27 code0 tap55 vss sg13_lv_nmos w=1u l=0.13u
XM1_56 sel1_28 code0_b tap56 vss sg13_lv_nmos w=1u l=0.13u
XM1_57 sel1_28 code0 tap57 vss sg13_lv_nmos w=1u l=0.13u
XM1_58 sel1_29 code0_b tap58 vss sg13_lv_nmos w=1u l=0.13u
XM1_59 sel1_29 code0 tap59 vss sg13_lv_nmos w=1u l=0.13u
XM1_60 sel1_30 code0_b tap60 vss sg13_lv_nmos w=1u l=0.13u
XM1_61 sel1_30 code0 tap61 vss sg13_lv_nmos w=1u l=0.13u
XM1_62 sel1_31 code0_b tap62 vss sg13_lv_nmos w=1u l=0.13u
XM1_63 sel1_31 code0 tap63 vss sg13_lv_nmos w=1u l=0.13u

* select by code1
XM2_0 sel2_0 code1_b sel1_0 vss sg13_lv_nmos w=1u l=0.13u
XM2_1 sel2_0 code1 sel1_1 vss sg13_lv_nmos w=1u l=0.13u
XM2_2 sel2_1 code1_b sel1_2 vss sg13_lv_nmos w=1u l=0.13u
XM2_3 sel2_1 code1 sel1_3 vss sg13_lv_nmos w=1u l=0.13u
XM2_4 sel2_2 code1_b sel1_4 vss sg13_lv_nmos w=1u l=0.13u
XM2_5 sel2_2 code1 sel1_5 vss sg13_lv_nmos w=1u l=0.13u
XM2_6 sel2_3 code1_b sel1_6 vss sg13_lv_nmos w=1u l=0.13u
XM2_7 sel2_3 code1 sel1_7 vss sg13_lv_nmos w=1u l=0.13u
XM2_8 sel2_4 code1_b sel1_8 vss sg13_lv_nmos w=1u l=0.13u
XM2_9 sel2_4 code1 sel1_9 vss sg13_lv_nmos w=1u l=0.13u
XM2_10 sel2_5 code1_b sel1_10 vss sg13_lv_nmos w=1u l=0.13u
XM2_11 sel2_5 code1 sel1_11 vss sg13_lv_nmos w=1u l=0.13u
XM2_12 sel2_6 code1_b sel1_12 vss sg13_lv_nmos w=1u l=0.13u
XM2_13 sel2_6 code1 sel1_13 vss sg13_lv_nmos w=1u l=0.13u
XM2_14 sel2_7 code1_b sel1_14 vss sg13_lv_nmos w=1u l=0.13u
XM2_15 sel2_7 code1 sel1_15 vss sg13_lv_nmos w=1u l=0.13u
XM2_16 sel2_8 code1_b sel1_16 vss sg13_lv_nmos w=1u l=0.13u
XM2_17 sel2_8 code1 sel1_17 vss sg13_lv_nmos w=1u l=0.13u
XM2_18 sel2_9 code1_b sel1_18 vss sg13_lv_nmos w=1u l=0.13u
XM2_19 sel2_9 code1 sel1_19 vss sg13_lv_nmos w=1u l=0.13u
XM2_20 sel2_10 code1_b sel1_20 vss sg13_lv_nmos w=1u l=0.13u
XM2_21 sel2_10 code1 sel1_21 vss sg13_lv_nmos w=1u l=0.13u
XM2_22 sel2_11 code1_b sel1_22 vss sg13_lv_nmos w=1u l=0.13u
XM2_23 sel2_11 code1 sel1_23 vss sg13_lv_nmos w=1u l=0.13u
XM2_24 sel2_12 code1_b sel1_24 vss sg13_lv_nmos w=1u l=0.13u
XM2_25 sel2_12 code1 sel1_25 vss sg13_lv_nmos w=1u l=0.13u
XM2_26 sel2_13 code1_b sel1_26 vss sg13_lv_nmos w=1u l=0.13u
XM2_27 sel2_13 code1 sel1_27 vss sg13_lv_nmos w=1u l=0.13u
XM2_28 sel2_14 code1_b sel1_28 vss sg13_lv_nmos w=1u l=0.13u
XM2_29 sel2_14 code1 sel1_29 vss sg13_lv_nmos w=1u l=0.13u
XM2_30 sel2_15 code1_b sel1_30 vss sg13_lv_nmos w=1u l=0.13u
XM2_31 sel2_15 code1 sel1_31 vss sg13_lv_nmos w=1u l=0.13u

* select by code2
XM3_0 sel3_0 code2_b sel2_0 vss sg13_lv_nmos w=1u l=0.13u
XM3_1 sel3_0 code2 sel2_1 vss sg13_lv_nmos w=1u l=0.13u
XM3_2 sel3_1 code2_b sel2_2 vss sg13_lv_nmos w=1u l=0.13u
XM3_3 sel3_1 code2 sel2_3 vss sg13_lv_nmos w=1u l=0.13u
XM3_4 sel3_2 code2_b sel2_4 vss sg13_lv_nmos w=1u l=0.13u
XM3_5 sel3_2 code2 sel2_5 vss sg13_lv_nmos w=1u l=0.13u
XM3_6 sel3_3 code2_b sel2_6 vss sg13_lv_nmos w=1u l=0.13u
XM3_7 sel3_3 code2 sel2_7 vss sg13_lv_nmos w=1u l=0.13u
XM3_8 sel3_4 code2_b sel2_8 vss sg13_lv_nmos w=1u l=0.13u
XM3_9 sel3_4 code2 sel2_9 vss sg13_lv_nmos w=1u l=0.13u
XM3_10 sel3_5 code2_b sel2_10 vss sg13_lv_nmos w=1u l=0.13u
XM3_11 sel3_5 code2 sel2_11 vss sg13_lv_nmos w=1u l=0.13u
XM3_12 sel3_6 code2_b sel2_12 vss sg13_lv_nmos w=1u l=0.13u
XM3_13 sel3_6 code2 sel2_13 vss sg13_lv_nmos w=1u l=0.13u
XM3_14 sel3_7 code2_b sel2_14 vss sg13_lv_nmos w=1u l=0.13u
XM3_15 sel3_7 code2 sel2_15 vss sg13_lv_nmos w=1u l=0.13u

* select by code3
XM4_0 sel4_0 code3_b sel3_0 vss sg13_lv_nmos w=1u l=0.13u
XM4_1 sel4_0 code3 sel3_1 vss sg13_lv_nmos w=1u l=0.13u
XM4_2 sel4_1 code3_b sel3_2 vss sg13_lv_nmos w=1u l=0.13u
XM4_3 sel4_1 code3 sel3_3 vss sg13_lv_nmos w=1u l=0.13u
XM4_4 sel4_2 code3_b sel3_4 vss sg13_lv_nmos w=1u l=0.13u
XM4_5 sel4_2 code3 sel3_5 vss sg13_lv_nmos w=1u l=0.13u
XM4_6 sel4_3 code3_b sel3_6 vss sg13_lv_nmos w=1u l=0.13u
XM4_7 sel4_3 code3 sel3_7 vss sg13_lv_nmos w=1u l=0.13u

* select by code4
XM5_0 sel5_0 code4_b sel4_0 vss sg13_lv_nmos w=1u l=0.13u
XM5_1 sel5_0 code4 sel4_1 vss sg13_lv_nmos w=1u l=0.13u
XM5_2 sel5_1 code4_b sel4_2 vss sg13_lv_nmos w=1u l=0.13u
XM5_3 sel5_1 code4 sel4_3 vss sg13_lv_nmos w=1u l=0.13u

* select the half
XM6_0 vctrl code5_b sel5_0 vss sg13_lv_nmos w=1u l=0.13u
XM6_1 vctrl code5 sel5_1 vss sg13_lv_nmos w=1u l=0.13u

* decouple vctrl
* 1.55 pF in four 16u x 16u plates, kT/C near 50 uV
XCDEC0 vctrl vss cap_cmim w=16u l=16u
XCDEC1 vctrl vss cap_cmim w=16u l=16u
XCDEC2 vctrl vss cap_cmim w=16u l=16u
XCDEC3 vctrl vss cap_cmim w=16u l=16u
.ends delay_dac
