latskew front-end noise: one side's track-mode noise at the follower output
.include ../circuit/latskew.spice

* supply and reference
VDD vdd 0 {vdd}
IREF iref 0 100u                           ; bench sink
RREF iref 0 1meg                           ; its output resistance

* input at common mode through the tracking switch
* The switch's on-resistance does not set the noise that Cs samples, which is kT/C for any
* resistance, so a plain 40 ohm stands in for it here.
VIN src 0 dc 0.3 ac 1
RSW src cs 40
XCS cs 0 cap_cmim w=10u l=10u

* one follower of the stage with its bias, loaded by the sub-ADC's 150 fF
* The other three sides sit at common mode.
VCM cm 0 0.3
XHOLD cs cm cm cm out outan outbp outbn iref vdd 0 hold_stage
XCL out 0 cap_cmim w=10u l=10u

.control
noise v(out) vin dec 20 1k 100g
setplot noise2
print onoise_total
.endc
.end
