* Hold followers and their bias
* The four followers and the bias are one drawn block, so that their units can interleave and the
* two channels see the same gradients.
.subckt hold_stage sap san sbp sbn outap outan outbp outbn iref vdd vss
XBIAS iref vbp vdd vss bias
XFAP sap outap vbp vdd vss hold_follower
XFAN san outan vbp vdd vss hold_follower
XFBP sbp outbp vbp vdd vss hold_follower
XFBN sbn outbn vbp vdd vss hold_follower
.ends hold_stage
