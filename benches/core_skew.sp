latskew core skew: sampling instants of both channels at equal vctrl, drawn core
.include ../circuit/clock_receivers.spice
.include ../circuit/clock_buffer.spice
.include ../circuit/hold_stage.spice
.include ../circuit/bias.spice
.include ../circuit/hold_follower.spice
.include subadc_load.spice

* supply and reference
VDD vdd 0 {vdd}
IREF iref 0 100u                           ; bench sink
RREF iref 0 1meg                           ; its output resistance

* clocks, 50 ohm and 30 ps edges
* From the operating point channel A tracks and B holds. Each channel is timed on its fifth sample:
* at slow_cold the third samples still carried 0.52 ps of start-up difference, the fifth 0.002 ps.
VCKP ckp 0 pulse({vdd} 0 0.2n 30p 30p 0.97n 2n)
VCKN ckn 0 pulse(0 {vdd} 0.2n 30p 30p 0.97n 2n)
RCKP ckp clkp 50
RCKN ckn clkn 50

* both delay lines from one control voltage
* The level is the DAC's at code 32, 0.18 vdd plus 32 of 63 steps over 0.32 vdd. The resistors and
* capacitors stand for the DAC tree's output resistance and its decoupling capacitor.
VCTRL vc 0 {(0.18+0.32*32/63)*vdd}
RCA vc vctrl_a 50k
RCB vc vctrl_b 50k
XCDA vctrl_a 0 cap_cmim w=32u l=32u
XCDB vctrl_b 0 cap_cmim w=32u l=32u

* differential ramps through the common mode, 1 ns period as in the skew deck
VRAMP ramp 0 pulse(-0.15 0.15 0.21n 0.4n 0.1n 0.09n 1n)
VCM cm 0 0.3
EINP sigp cm ramp 0 1
EINN sign cm ramp 0 -1
RINP sigp inp 25
RINN sign inn 25

* clock receivers, core, followers and sub-ADC inputs
XCK clkp clkn dina dinb vdd 0 clock_receivers
XCORE inp inn dina dinb douta doutb vctrl_a vctrl_b sap san sbp sbn hold_a hold_b vdd 0 ti_core
XHOLD sap san sbp sbn outap outan outbp outbn iref vdd 0 hold_stage
XLAP outap heldap hold_a vdd 0 subadc_load
XLAN outan heldan hold_a vdd 0 subadc_load
XLBP outbp heldbp hold_b vdd 0 subadc_load
XLBN outbn heldbn hold_b vdd 0 subadc_load

.option noopiter
.save v(sap) v(san) v(sbp) v(sbn) v(xcore.xsap_gate) v(xcore.xsbp_gate)

.control
let ramp = 1.5e9
let a_rise = 0
let b_rise = 0
let a_fall = 0
let b_fall = 0
let a_instant_ps = 0
let b_instant_ps = 0
let skew_ps = 0

* sample rising ramps
tran 10p 10.7n
let a_held = v(sap) - v(san)
let b_held = v(sbp) - v(sbn)
meas tran a_up find a_held when v(xcore.xsap_gate)=0.3 fall=1 td=8.2n
meas tran b_up find b_held when v(xcore.xsbp_gate)=0.3 fall=1 td=9.2n
let a_rise = a_up
let b_rise = b_up

* sample falling ramps
alter @einp[gain] = -1
alter @einn[gain] = 1
tran 10p 10.7n
let a_held = v(sap) - v(san)
let b_held = v(sbp) - v(sbn)
meas tran a_down find a_held when v(xcore.xsap_gate)=0.3 fall=1 td=8.2n
meas tran b_down find b_held when v(xcore.xsbp_gate)=0.3 fall=1 td=9.2n
let a_fall = a_down
let b_fall = b_down

* instants after the ramps' crossings, B late when positive
let a_instant_ps = (a_rise - a_fall)/(2*ramp)*1e12
let b_instant_ps = (b_rise - b_fall)/(2*ramp)*1e12
let skew_ps = b_instant_ps - a_instant_ps
print a_instant_ps b_instant_ps
print skew_ps
.endc
.end
