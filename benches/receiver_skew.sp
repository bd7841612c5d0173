latskew receiver skew: delay of each clock receiver to its sampling edge, drawn block
.include ../circuit/clock_receivers.spice
.include ../circuit/clock_buffer.spice

* supply
VDD vdd 0 {vdd}

* clocks, 50 ohm and 30 ps edges
VCKP ckp 0 pulse({vdd} 0 0.2n 30p 30p 0.97n 2n)
VCKN ckn 0 pulse(0 {vdd} 0.2n 30p 30p 0.97n 2n)
RCKP ckp clkp 50
RCKN ckn clkn 50

* receivers, each loaded by a copy of the delay cell's input devices
XCK clkp clkn dina dinb vdd 0 clock_receivers
XLPA loada dina vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4
XLNA loada dina 0 0 sg13_lv_nmos w=58u l=0.2u ng=10
XLPB loadb dinb vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4
XLNB loadb dinb 0 0 sg13_lv_nmos w=58u l=0.2u ng=10

* delays on the fifth period, B late when positive
.tran 2p 10.5n
.meas tran a_delay trig v(clkp) val={vdd/2} fall=1 td=8.1n targ v(dina) val={vdd/2} rise=1 td=8.1n
.meas tran b_delay trig v(clkn) val={vdd/2} fall=1 td=9.1n targ v(dinb) val={vdd/2} rise=1 td=9.1n
.meas tran skew_ps param='(b_delay-a_delay)*1e12'
.end
