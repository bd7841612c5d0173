Hold follower gain at full scale

* supply
VDD vdd 0 {vdd}

* bias from the reference sink
* The 10 Mohm across the sink stands for the output resistance of a real current source.
IREF iref 0 100u
RREF iref 0 10meg

* drive all four follower gates from one source
VIN src 0 0.3
RSRC src in 50
XHOLD in in in in outap outan outbp outbn iref vdd 0 hold_stage

* load each output with the sampling capacitor
XCAP outap 0 cap_cmim w=10u l=10u
XCAN outan 0 cap_cmim w=10u l=10u
XCBP outbp 0 cap_cmim w=10u l=10u
XCBN outbn 0 cap_cmim w=10u l=10u

* sweep the input over full scale
.dc VIN 0.175 0.425 1m

* read each side at both ends of the range
.meas dc ap_low find v(outap) at=0.175
.meas dc ap_high find v(outap) at=0.425
.meas dc an_low find v(outan) at=0.175
.meas dc an_high find v(outan) at=0.425
.meas dc bp_low find v(outbp) at=0.175
.meas dc bp_high find v(outbp) at=0.425
.meas dc bn_low find v(outbn) at=0.175
.meas dc bn_high find v(outbn) at=0.425
.meas dc gain_ap param='(ap_high - ap_low)/0.25'
.meas dc gain_an param='(an_high - an_low)/0.25'
.meas dc gain_bp param='(bp_high - bp_low)/0.25'
.meas dc gain_bn param='(bn_high - bn_low)/0.25'

* worst gain error and the spread between the sides
.meas dc gain_min param='min(min(gain_ap, gain_an), min(gain_bp, gain_bn))'
.meas dc gain_max param='max(max(gain_ap, gain_an), max(gain_bp, gain_bn))'
.meas dc gain_error_pct param='100*(1 - gain_min)'
.meas dc gain_difference_pct param='100*(gain_max - gain_min)'

.end
