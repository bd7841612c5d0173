Hold follower headroom at full scale

* power the follower on its own supply, which then carries only its current
VDD vdd 0 {vdd}
VDDF vddf 0 {vdd}

* bias from the reference sink
* The 10 Mohm across the sink stands for the output resistance of a real current source.
XBIAS iref vbp vdd 0 bias
IREF iref 0 100u
RREF iref 0 10meg

* drive the follower gate from the input source
* The sampling switch passes DC exactly while tracking, so it is left out.
VIN src 0 0.3
RSRC src in 50
XFOL in out vbp vddf 0 hold_follower

* load with the sub-ADC input, its switch closed
XLOAD out held hold vdd 0 subadc_load
VHOLD hold 0 {vdd}
.include subadc_load.spice

* sweep the input over full scale
.dc VIN 0.175 0.425 1m

* measure the source headroom and the follower current
.meas dc vds_min_v min par('v(vddf) - v(out)')
.meas dc current_cm_ma find par('-1000*i(VDDF)') at=0.3
.meas dc current_peak_ma find par('-1000*i(VDDF)') at=0.425
.meas dc current_drop_pct param='100*(1 - current_peak_ma/current_cm_ma)'
.meas dc vsg_peak_v find par('v(out) - v(in)') at=0.425

* measure the small-signal gain at common mode
.meas dc vout_low_v find v(out) at=0.295
.meas dc vout_high_v find v(out) at=0.305
.meas dc gain_error_pct param='100*(1 - (vout_high_v - vout_low_v)/0.01)'

.end
