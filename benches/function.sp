latskew function: 488.28125 MHz at 0.5 Vppd, 256 samples, both codes 32
.include ../circuit/latskew.spice
.include subadc_load.spice
.param code_b=32

* supply and reference
VDD vdd 0 {vdd}
IREF iref 0 100u                           ; bench sink
RREF iref 0 1meg                           ; its output resistance

* clocks, 50 ohm and 30 ps edges
VCKP ckp 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
VCKN ckn 0 pulse({vdd} 0 0.5n 30p 30p 0.97n 2n)
RCKP ckp clkp 50
RCKN ckn clkn 50

* input, coherent tone from a 50 ohm differential driver
VINP sigp 0 sin(0.3 0.125 488.28125meg)
VINN sign 0 sin(0.3 -0.125 488.28125meg)
RINP sigp inp 25
RINN sign inn 25

* channel B code
VC5 code5 0 {vdd*(floor(code_b/32)-2*floor(code_b/64))}
VC4 code4 0 {vdd*(floor(code_b/16)-2*floor(code_b/32))}
VC3 code3 0 {vdd*(floor(code_b/8)-2*floor(code_b/16))}
VC2 code2 0 {vdd*(floor(code_b/4)-2*floor(code_b/8))}
VC1 code1 0 {vdd*(floor(code_b/2)-2*floor(code_b/4))}
VC0 code0 0 {vdd*(code_b-2*floor(code_b/2))}

* front end and sub-ADC inputs
XDUT vdd 0 inp inn clkp clkn iref code5 code4 code3 code2 code1 code0 outap outan outbp outbn hold_a hold_b latskew
XLAP outap heldap hold_a vdd 0 subadc_load
XLAN outan heldan hold_a vdd 0 subadc_load
XLBP outbp heldbp hold_b vdd 0 subadc_load
XLBN outbn heldbn hold_b vdd 0 subadc_load

.save v(heldap) v(heldan) v(heldbp) v(heldbn) v(hold_a) v(hold_b)
* the sampling capacitors and the input pins, for the model's track bandwidth
.save v(xdut.sap) v(xdut.san) v(xdut.sbp) v(xdut.sbn) v(inp) v(inn) v(xdut.xcore.xsap_gate) v(xdut.xcore.xsbp_gate)
* every node of channel A's positive switch, for its device voltages
.save v(vdd) v(xdut.xcore.trka) v(xdut.xcore.trkba) v(xdut.xcore.xsap_gate) v(xdut.xcore.xsap_top) v(xdut.xcore.xsap_bottom)
.save v(xdut.xcore.xsap_pgate) v(xdut.xcore.xsap_release) v(xdut.xcore.xsap_bmid) v(xdut.xcore.xsap_mid)
.tran 20p 279n

.control
run
let a_p = v(heldap)
let a_n = v(heldan)
let b_p = v(heldbp)
let b_n = v(heldbn)
let hold_a = v(hold_a)
let hold_b = v(hold_b)
set wr_singlescale
set wr_vecnames
wrdata held.txt a_p a_n b_p b_n hold_a hold_b
let cap_a = v(xdut.sap) - v(xdut.san)
let cap_b = v(xdut.sbp) - v(xdut.sbn)
let input = v(inp) - v(inn)
let gate_a = v(xdut.xcore.xsap_gate)
let gate_b = v(xdut.xcore.xsbp_gate)
wrdata track.txt cap_a cap_b input gate_a gate_b
wrdata stress.txt v(inp) v(xdut.sap) v(vdd) v(xdut.xcore.trka) v(xdut.xcore.trkba) v(xdut.xcore.xsap_gate) v(xdut.xcore.xsap_top) v(xdut.xcore.xsap_bottom) v(xdut.xcore.xsap_pgate) v(xdut.xcore.xsap_release) v(xdut.xcore.xsap_bmid) v(xdut.xcore.xsap_mid)
.endc
.end
