Hold follower headroom at full scale

* supply
VDD vdd 0 {vdd}

* bias from the reference sink
* The 10 Mohm across the sink stands for the output resistance of a real current source.
IREF iref 0 100u
RREF iref 0 10meg

* drive all four follower gates from the input source
* The sampling switch passes DC exactly while tracking, so it is left out. The four sides carry the
* same input, so the stage's current changes only with the followers' own.
VIN src 0 0.3
RSRC src in 50
XHOLD in in in in outap outan outbp outbn iref vdd 0 hold_stage

* load each side with the sub-ADC input, its switch closed
XLAP outap heldap hold vdd 0 subadc_load
XLAN outan heldan hold vdd 0 subadc_load
XLBP outbp heldbp hold vdd 0 subadc_load
XLBN outbn heldbn hold vdd 0 subadc_load
VHOLD hold 0 {vdd}
.include subadc_load.spice

* sweep the input over full scale
.dc VIN 0.175 0.425 1m

* measure the source headroom and the stage current
* The stage current holds the bias's 0.7 mA, which does not move with the input, so the drop of
* the four followers' 4 mA is read against the stage current less that.
.meas dc vds_min_v min par('v(vdd) - max(max(v(outap), v(outan)), max(v(outbp), v(outbn)))')
.meas dc current_cm_ma find par('-1000*i(VDD)') at=0.3
.meas dc current_peak_ma find par('-1000*i(VDD)') at=0.425
.meas dc current_drop_pct param='100*(current_cm_ma - current_peak_ma)/(current_cm_ma - 0.7)'
.meas dc vsg_peak_v find par('v(outap) - v(in)') at=0.425

* measure the small-signal gain at common mode
.meas dc vout_low_v find v(outap) at=0.295
.meas dc vout_high_v find v(outap) at=0.305
.meas dc gain_error_pct param='100*(1 - (vout_high_v - vout_low_v)/0.01)'

.end
