* latskew front end
.subckt latskew vdd vss inp inn clkp clkn iref code5 code4 code3 code2 code1 code0
+ outap outan outbp outbn hold_a hold_b

* clock receivers
XCK clkp clkn dina dinb vdd vss clock_receivers

* delay line codes, channel A held at 32
XDACA vdd vss vss vss vss vss vctrl_a vdd vss delay_dac
XDACB code5 code4 code3 code2 code1 code0 vctrl_b vdd vss delay_dac

* sampling core
XCORE inp inn dina dinb douta doutb vctrl_a vctrl_b sap san sbp sbn hold_a hold_b vdd vss ti_core

* hold followers and their bias
XHOLD sap san sbp sbn outap outan outbp outbn iref vdd vss hold_stage

* wire loads between blocks
XCWIP inp vss cparasitic c=20f               ; input pins to the core
XCWIN inn vss cparasitic c=20f
XCWCP dina vss cparasitic c=6f               ; receiver to core, matched for both phases
XCWCN dinb vss cparasitic c=6f
XCWVA vctrl_a vss cparasitic c=10f
XCWVB vctrl_b vss cparasitic c=10f
XCWAP outap vss cparasitic c=25f             ; follower outputs to the sub-ADC
XCWAN outan vss cparasitic c=25f
XCWBP outbp vss cparasitic c=25f
XCWBN outbn vss cparasitic c=25f

.ends latskew
