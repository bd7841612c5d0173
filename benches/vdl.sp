latskew delay line: one sampling edge of channel B a code
.include ../circuit/latskew.spice
.include subadc_load.spice
.param code_b=32

* supply and reference
VDD vdd 0 {vdd}
IREF iref 0 100u                           ; bench sink
RREF iref 0 1meg                           ; its output resistance

* clocks, 50 ohm and 30 ps edges
* From the operating point channel A tracks and B holds, so B's boost capacitor starts charged.
* B tracks from 0.2 ns and samples at 1.2 ns, when A starts tracking again.
VCKP ckp 0 pulse({vdd} 0 0.2n 30p 30p 0.97n 2n)
VCKN ckn 0 pulse(0 {vdd} 0.2n 30p 30p 0.97n 2n)
RCKP ckp clkp 50
RCKN ckn clkn 50

* quiet input at common mode
VIN sig 0 0.3
RINP sig inp 25
RINN sig inn 25

* channel B code
VC5 code5 0 {vdd*(floor(code_b/32)-2*floor(code_b/64))}
VC4 code4 0 {vdd*(floor(code_b/16)-2*floor(code_b/32))}
VC3 code3 0 {vdd*(floor(code_b/8)-2*floor(code_b/16))}
VC2 code2 0 {vdd*(floor(code_b/4)-2*floor(code_b/8))}
VC1 code1 0 {vdd*(floor(code_b/2)-2*floor(code_b/4))}
VC0 code0 0 {vdd*(code_b-2*floor(code_b/2))}

* fine step around the sampling edge
* Breakpoints every 0.5 ps from tfine hold the time step fixed where B's gate falls,
* so the delay of every code is taken on the same grid.
.param tfine=10n
VFINE fine 0 pulse(0 1 {tfine} 0.5p 0.5p 0.5p 2p)
RFINE fine 0 1k

* front end and sub-ADC inputs
XDUT vdd 0 inp inn clkp clkn iref code5 code4 code3 code2 code1 code0 outap outan outbp outbn hold_a hold_b latskew
XLAP outap heldap hold_a vdd 0 subadc_load
XLAN outan heldan hold_a vdd 0 subadc_load
XLBP outbp heldbp hold_b vdd 0 subadc_load
XLBN outbn heldbn hold_b vdd 0 subadc_load

.save v(vdd) v(clkn) v(xdut.xcore.xsbp.gate) v(xdut.xcore.xsap.gate)
.tran 10p 1.9n

.control
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
let code = 0
let half = 0
let level = 0
let fine_start = 0
let stop = 0
let nonoverlap_ps = 0

* find B's sampling edge on a coarse step
alterparam code_b = 32
reset
tran 10p 1.9n
let half = v(vdd)[0]/2
let level = 0.3 + half
meas tran edge when v(xdut.xcore.xsbp.gate)=$&level fall=1 td=1n
let fine_start = edge - 25p
let stop = edge + 25p

foreach each $codes
  let code = $each
  alterparam code_b = $each
  alterparam tfine = $&fine_start
  reset
  tran 10p $&stop

  * switch gates are timed where they cross the input common mode plus half the supply
  meas tran delay trig v(clkn) val=$&half fall=1 td=1n targ v(xdut.xcore.xsbp.gate) val=$&level fall=1 td=1n
  print code delay >> delays.txt

  * non-overlap at both edges, on the coarse step
  if code = 0 | code = 63
    alterparam tfine = 10n
    reset
    tran 10p 3.1n
    meas tran nonoverlap_ba trig v(xdut.xcore.xsbp.gate) val=$&level fall=1 td=1n targ v(xdut.xcore.xsap.gate) val=$&level rise=1 td=1n
    meas tran nonoverlap_ab trig v(xdut.xcore.xsap.gate) val=$&level fall=1 td=2n targ v(xdut.xcore.xsbp.gate) val=$&level rise=1 td=2n
    let nonoverlap_ps = nonoverlap_ba*1e12
    print code nonoverlap_ps
    let nonoverlap_ps = nonoverlap_ab*1e12
    print code nonoverlap_ps
  end
end
.endc
.end
