latskew power: full-scale tone, both channels with their clock paths
.include ../circuit/latskew.spice
.include subadc_load.spice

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

* front end at code 32 and sub-ADC inputs
XDUT vdd 0 inp inn clkp clkn iref vdd 0 0 0 0 0 outap outan outbp outbn hold_a hold_b latskew
XLAP outap heldap hold_a vdd 0 subadc_load
XLAN outan heldan hold_a vdd 0 subadc_load
XLBP outbp heldbp hold_b vdd 0 subadc_load
XLBN outbn heldbn hold_b vdd 0 subadc_load

* average over four whole clock periods after the first two
.save i(VDD)
.tran 10p 12.5n
.meas tran supply_current avg i(VDD) from=4.5n to=12.5n
.meas tran power_mw param='-supply_current*vdd*1e3'
.end
