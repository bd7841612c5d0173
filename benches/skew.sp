latskew skew: sampling instants of both channels from held ramps, channel A at code 32
.include ../circuit/latskew.spice
.include subadc_load.spice
.param code_b=32

* supply and reference
VDD vdd 0 {vdd}
IREF iref 0 100u                           ; bench sink
RREF iref 0 1meg                           ; its output resistance

* clocks, 50 ohm and 30 ps edges
* From the operating point channel A tracks and B holds. A is timed after clkp falls at 8.2 ns
* and B after clkn falls at 9.2 ns, each its fifth sample. On the drawn core at slow_cold the
* third samples still differed by 0.52 ps of start-up, where the fifth agree within 0.002 ps.
VCKP ckp 0 pulse({vdd} 0 0.2n 30p 30p 0.97n 2n)
VCKN ckn 0 pulse(0 {vdd} 0.2n 30p 30p 0.97n 2n)
RCKP ckp clkp 50
RCKN ckn clkn 50

* differential ramps through the common mode
* The ramp repeats every nanosecond, so both channels see the same input before their sampling
* edges as well as after them. Each channel's held value depends on the input through the whole
* track phase: a flat input before the edge in place of the previous ramp moves the instant by
* about 7 ps. The ramp crosses zero 0.21 ns after each clock edge and stays linear 0.2 ns either
* side. One run with the ramps rising and one with them falling cancel the channels' offsets and
* pedestals.
VRAMP ramp 0 pulse(-0.15 0.15 0.21n 0.4n 0.1n 0.09n 1n)
VCM cm 0 0.3
EINP sigp cm ramp 0 1
EINN sign cm ramp 0 -1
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

.option noopiter
.save v(xdut.sap) v(xdut.san) v(xdut.sbp) v(xdut.sbn) v(xdut.xcore.xsap_gate) v(xdut.xcore.xsbp_gate)

.control
let ramp = 1.5e9
let a_rise = 0
let b_rise = 0
let a_fall = 0
let b_fall = 0
let a_slope = 0
let b_slope = 0
let a_instant_ps = 0
let b_instant_ps = 0
let skew_ps = 0

* sample rising ramps
* The run goes on to 10.7 ns so that a channel whose switch opens on the wrong clock edge is still
* timed, and reads as a skew of a large part of a nanosecond.
* Each held difference is read as its gate falls through the common mode, where the switch is
* off and the follower has not yet pulled the held node after it. Read 0.85 ns later, it moved by
* about a millivolt between maximum steps of 20 and 5 ps, most of a picosecond of skew.
tran 10p 10.7n
let a_held = v(xdut.sap) - v(xdut.san)
let b_held = v(xdut.sbp) - v(xdut.sbn)
meas tran a_up find a_held when v(xdut.xcore.xsap_gate)=0.3 fall=1 td=8.2n
meas tran b_up find b_held when v(xdut.xcore.xsbp_gate)=0.3 fall=1 td=9.2n
let a_rise = a_up
let b_rise = b_up

* sample falling ramps
alter @einp[gain] = -1
alter @einn[gain] = 1
tran 10p 10.7n
let a_held = v(xdut.sap) - v(xdut.san)
let b_held = v(xdut.sbp) - v(xdut.sbn)
meas tran a_down find a_held when v(xdut.xcore.xsap_gate)=0.3 fall=1 td=8.2n
meas tran b_down find b_held when v(xdut.xcore.xsbp_gate)=0.3 fall=1 td=9.2n
let a_fall = a_down
let b_fall = b_down

* scale by the ramp's own slope
* A third run with 10 mV added to the rising ramps gave held slopes of 1.4988 V/ns in both
* channels at typical against the ramp's 1.5 V/ns. The 0.1% it would correct is common to both
* channels, so it moves the skew by well under 0.01 ps, and that run is left out.
let a_slope = ramp
let b_slope = ramp

* instants after the ramps' crossings, B late when positive
let a_instant_ps = (a_rise - a_fall)/(2*a_slope)*1e12
let b_instant_ps = (b_rise - b_fall)/(2*b_slope)*1e12
let skew_ps = b_instant_ps - a_instant_ps
print a_slope b_slope
print a_instant_ps b_instant_ps
print skew_ps
.endc
.end
