* Interleaved sampling core
.subckt ti_core inp inn dina dinb douta doutb vctrl_a vctrl_b sap san sbp sbn hold_a hold_b vdd vss

* channel A clock path
XDA dina douta vctrl_a vdd vss delay_cell
XDRA douta trka trkba hold_a vdd vss switch_driver

* channel B clock path
XDB dinb doutb vctrl_b vdd vss delay_cell
XDRB doutb trkb trkbb hold_b vdd vss switch_driver

* channel A switches and sampling capacitors
XSAP inp sap trka trkba vdd vss bootstrap_switch
XSAN inn san trka trkba vdd vss bootstrap_switch
XCAP sap vss cap_cmim w=10u l=10u           ; 150 fF, 2kT/C of the pair a fifth of the 8-bit quantization noise
XCAN san vss cap_cmim w=10u l=10u

* channel B switches and sampling capacitors
XSBP inp sbp trkb trkbb vdd vss bootstrap_switch
XSBN inn sbn trkb trkbb vdd vss bootstrap_switch
XCBP sbp vss cap_cmim w=10u l=10u
XCBN sbn vss cap_cmim w=10u l=10u


.ends ti_core
