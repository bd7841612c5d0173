latskew delay line: channel B's sampling instant at every code
.include ../circuit/latskew.spice
.include subadc_load.spice

* supply and reference
VDD vdd 0 {vdd}
IREF iref 0 100u                           ; bench sink
RREF iref 0 1meg                           ; its output resistance

* clocks, 50 ohm and 30 ps edges
* From the operating point channel A tracks and B holds, so B's boost capacitor starts charged.
* B tracks from 0.2 ns and samples after clkn falls at 1.2 ns, when A starts tracking again.
VCKP ckp 0 pulse({vdd} 0 0.2n 30p 30p 0.97n 2n)
VCKN ckn 0 pulse(0 {vdd} 0.2n 30p 30p 0.97n 2n)
RCKP ckp clkp 50
RCKN ckn clkn 50

* differential ramp through the common mode
* The difference on channel B's Cs over the ramp's slope gives the sampling instant, so the delay
* includes whatever moves the instant the held samples see (gate slew, threshold, injection). It is
* read as the gate falls through the input's common mode, where the switch is off and the follower
* has not yet pulled the held node after it. Read later, the follower's settling makes it depend on
* the time step by about a millivolt.
* 0.75 V/ns a side crosses 0.3 V at 1.51 ns and stays linear from 1.31 to 1.71 ns, which covers
* B's sampling instant at every corner and code. A second run at code 32 with 10 mV added to the
* difference calibrates the held difference's own slope, which the sampling gain makes about a
* tenth less than the ramp's.
VINP sigp offp pwl(0 0.15 1.31n 0.15 1.71n 0.45)
VINN sign offn pwl(0 0.45 1.31n 0.45 1.71n 0.15)
VOFFP offp 0 0
VOFFN offn 0 0
RINP sigp inp 25
RINN sign inn 25

* channel B code pins, each vdd times its bit, set by alter in the sweep
EC5 code5 0 vdd 0 0
EC4 code4 0 vdd 0 0
EC3 code3 0 vdd 0 0
EC2 code2 0 vdd 0 0
EC1 code1 0 vdd 0 0
EC0 code0 0 vdd 0 0

* front end and sub-ADC inputs
XDUT vdd 0 inp inn clkp clkn iref code5 code4 code3 code2 code1 code0 outap outan outbp outbn hold_a hold_b latskew
XLAP outap heldap hold_a vdd 0 subadc_load
XLAN outan heldan hold_a vdd 0 subadc_load
XLBP outbp heldbp hold_b vdd 0 subadc_load
XLBN outbn heldbn hold_b vdd 0 subadc_load

.option noopiter
.save v(vdd) v(clkn) v(xdut.sbp) v(xdut.sbn) v(xdut.xcore.xsbp_gate) v(xdut.xcore.xsap_gate)

.control
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
let tcross = 1.51e-9
let ramp = 1.5e9
let slope = 0
let held_base = 0
let half = 0
let level = 0
let bit = 0
let code = 0
let held = 0
let delay = 0
let nonoverlap_ps = 0
let open_level = 0
let close_level = 0
let track_a_ps = 0
let track_b_ps = 0

* calibrate the held slope at code 32
alter @ec5[gain] = 1
tran 10p 1.8n
let difference = v(xdut.sbp) - v(xdut.sbn)
meas tran held_base find difference when v(xdut.xcore.xsbp_gate)=0.3 fall=1 td=1n
alter voffp dc = 0.005
alter voffn dc = -0.005
tran 10p 1.8n
let difference = v(xdut.sbp) - v(xdut.sbn)
meas tran held find difference when v(xdut.xcore.xsbp_gate)=0.3 fall=1 td=1n
let slope = ramp*(held - held_base)/0.01
print slope
alter voffp dc = 0
alter voffn dc = 0

foreach each $codes
  * set the code pins, MSB first
  let code = $each
  let bit = floor(code/32)
  alter @ec5[gain] = $&bit
  let bit = floor(code/16) - 2*floor(code/32)
  alter @ec4[gain] = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alter @ec3[gain] = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alter @ec2[gain] = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alter @ec1[gain] = $&bit
  let bit = code - 2*floor(code/2)
  alter @ec0[gain] = $&bit

  * sample the ramp once
  tran 10p 1.8n
  let half = v(vdd)[0]/2
  meas tran clock_edge when v(clkn)=$&half fall=1 td=1n
  let difference = v(xdut.sbp) - v(xdut.sbn)
  meas tran held find difference when v(xdut.xcore.xsbp_gate)=0.3 fall=1 td=1n
  let delay = tcross + held/slope - clock_edge
  print code delay >> delays.txt

  * non-overlap and track time at both ends of the range
  * A switch opens when its gate falls to about its input plus vdd/2, taken at the positive
  * full-scale input, and the other closes when its gate rises past its lower terminal plus
  * vdd/2, taken at the negative full scale that its held sample nearly is near Nyquist.
  if code = 0 | code = 63
    let open_level = 0.425 + half
    let close_level = 0.175 + half
    let level = 0.3 + half
    tran 10p 3.1n
    meas tran b_open when v(xdut.xcore.xsbp_gate)=$&open_level fall=1 td=1n
    meas tran a_close when v(xdut.xcore.xsap_gate)=$&close_level rise=1 td=1n
    meas tran a_open when v(xdut.xcore.xsap_gate)=$&open_level fall=1 td=2n
    meas tran b_close when v(xdut.xcore.xsbp_gate)=$&close_level rise=1 td=2n
    let nonoverlap_ps = (a_close - b_open)*1e12
    print code nonoverlap_ps
    let nonoverlap_ps = (b_close - a_open)*1e12
    print code nonoverlap_ps

    * track time, closing to opening through the common mode plus vdd/2
    meas tran b_track_start when v(xdut.xcore.xsbp_gate)=$&level rise=1
    meas tran b_track_end when v(xdut.xcore.xsbp_gate)=$&level fall=1 td=1n
    meas tran a_track_start when v(xdut.xcore.xsap_gate)=$&level rise=1 td=1n
    meas tran a_track_end when v(xdut.xcore.xsap_gate)=$&level fall=1 td=2n
    let track_a_ps = (a_track_end - a_track_start)*1e12
    let track_b_ps = (b_track_end - b_track_start)*1e12
    print code track_a_ps track_b_ps
  end
end
.endc
.end
