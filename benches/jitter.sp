latskew delay-line jitter, estimated from .noise at the trip point
.param code_b=32

* The rms noise at the delay cell output, with its input held at the trip point, divided by the
* slew of the starved edge at the same point, estimates the jitter the cell adds. ngspice has no
* periodic noise analysis, so this is an estimate from .noise and not a transient noise figure.

* A 1 Tohm shunt on every node gives the holding channel's floating Cs nodes a DC path. Without it
* no operating point converged at slow_cold, and the jitter figures are the same with it.
.option rshunt=1e12

* supply
VDD vdd 0 {vdd}

* drive at the trip point
* 300 ohm stands for the clock receiver, vdd/2 over its saturation current. It is noiseless,
* because the receiver's own noise belongs to the receiver and must not be amplified here.
VTRIP drive 0 dc 0.6 ac 1 pulse(0 {vdd} 0.2n 30p 30p 1n 2n)
RTRIP drive dinb 300 noisy=0

* channel B code
VC5 code5 0 {vdd*(floor(code_b/32)-2*floor(code_b/64))}
VC4 code4 0 {vdd*(floor(code_b/16)-2*floor(code_b/32))}
VC3 code3 0 {vdd*(floor(code_b/8)-2*floor(code_b/16))}
VC2 code2 0 {vdd*(floor(code_b/4)-2*floor(code_b/8))}
VC1 code1 0 {vdd*(floor(code_b/2)-2*floor(code_b/4))}
VC0 code0 0 {vdd*(code_b-2*floor(code_b/2))}
XDAC code5 code4 code3 code2 code1 code0 vctrl_b vdd 0 delay_dac

* core, channel A idle, quiet input
VIN sig 0 0.3
RINP sig inp 25
RINN sig inn 25
VDA dina 0 0
XDACA vdd 0 0 0 0 0 vctrl_a vdd 0 delay_dac
XCORE inp inn dina dinb douta doutb vctrl_a vctrl_b sap san sbp sbn hold_a hold_b vdd 0 ti_core

.control
compose codes values 0 32 63
let k = 0
let code = 0
let half = 0
let trip = 0
let noise_v = 0
let slew = 0
let crossing = 0
let jitter_fs = 0
while k < length(codes)
  let code = codes[k]
  alterparam code_b = $&code
  reset

  * find the input that puts the output at half the supply
  * It lies between 0.45 and 0.52 V at every corner and crossing.
  op
  let half = v(vdd)/2
  dc vtrip 0.35 0.7 4m
  meas dc trip_point when v(doutb)=$&half fall=1
  let trip = trip_point

  * integrate the output noise there
  * an op of its own first, because the noise analysis alone does not converge here
  alter vtrip dc = $&trip
  op
  noise v(doutb) vtrip dec 20 10k 100g
  let noise_v = onoise_total

  * slew of the starved edge at the same level
  tran 0.5p 0.6n
  meas tran crossing when v(doutb)=$&half fall=1
  let slope = deriv(v(doutb))
  meas tran slew_v_s find slope at=$&crossing
  let slew = abs(slew_v_s)
  let jitter_fs = noise_v/slew*1e15
  print code noise_v slew jitter_fs
  let k = k + 1
end
.endc
.end
