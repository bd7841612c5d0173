* Bootstrapped sampling switch
.subckt bootstrap_switch vin vout trk trkb vdd vss

* sampling switch
* Drawn as 16 fingers, each of which takes its own length draw in the extracted netlist. That
* averages the 2 nm sigma of L that sets the mismatch of the injected charge.
XMS vout gate vin vss sg13_lv_nmos w=20u l=0.13u ng=16          ; 43 to 48 ohm at slow_cold, about 17 ps with Cs and the follower input

* boost capacitor, charged to vdd while holding
* With XMA's charge from vdd on top of its own, 0.73 pF boosts the gate by about vdd at typical,
* as 0.87 pF alone did. At 0.87 pF the gate tracked 20 mV higher and SFDR at typical fell by 1.6 dB.
XCB top bottom cap_cmim w=22u l=22u                             ; 0.73 pF
XMC top gate vdd top sg13_lv_pmos w=12u l=0.13u ng=4           ; with XMB1 and XMB2, recharges to within 10 mV of vdd at slow_cold
XMB1 bottom release bmid vss sg13_lv_nmos w=8u l=0.13u ng=2    ; about 70 ohm each, half the recharge resistance
XMB2 bmid trkb vss vss sg13_lv_nmos w=8u l=0.13u ng=2          ; same as XMB1

* delay the bottom-plate release
* XMB1 follows pgate through an RC of about 60 ps, so the bottom plate is pulled down only after the
* gate has fallen. Released any earlier, it pulls on the input through XMI while the switch still conducts.
XRD pgate release vss rppd w=0.5u l=8u                         ; about 4 kohm into the XMB1 gate

* connect the capacitor across source and gate while tracking
XMI bottom gate vin vss sg13_lv_nmos w=8u l=0.13u ng=2         ; lifts the bottom plate onto vin early in tracking and keeps it there
XMT gate pgate top top sg13_lv_pmos w=8u l=0.13u ng=4          ; charges the 110 fF gate node in about 60 ps
XMN pgate trk bottom vss sg13_lv_nmos w=3u l=0.2u              ; pgate drives only XMT and the release RC, pulled down fast at the track start

* precharge the gate from vdd at the track start
* XMA starts the gate up with trk through XMD1, before XMT turns on. Without it the gate sits just
* below vss while the top plate and pgate are kicked above vdd, which put up to 1.39 V across XMC,
* XMT and XMN at ss, 1.26 V, 0 C with bcs passives, and the gate then drew its charge through the
* boost capacitor from a floating bottom plate, which dipped 140 mV below vss. XMA feeds the
* discharge stack's middle node, so XMD1, with its gate at vdd, stands between XMA and the boosted
* gate. Fed onto the gate itself, XMA saw the boosted gate across its gate and source once trk fell
* ahead of the discharge, 1.334 V at typical.
XMA vdd trk mid vss sg13_lv_nmos w=8u l=0.13u ng=2             ; the 8 um that the gate-fed precharge needed, where 6 um left 1.321 V across XMT

* lift pgate at the sampling edge
* pgate goes to vdd rather than to the top plate. XMT is then only nearly off until the bottom plate
* is released, which is enough for the discharge to win.
* XMH has the strength of 6 um at 0.2 um with less than half the gate area, because the channel
* charge it lets go as trk rises lifts pgate above vdd just as the gate is at its lowest. Four
* fingers, as two fingers of 2 um at this length break the Via3 spacing in the drawn row.
XMH pgate trk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4          ; lifts pgate within a few ps of the fall of trk

* discharge the gate
* The upper device keeps its gate at vdd, so neither device sees the boosted gate across it. The
* lower device turns on with trkb and sets the sampling instant, so its four fingers, each with
* its own L draw once extracted, average that draw. The upper one, with a full gate drive, moves
* the instant far less.
XMD1 gate vdd mid vss sg13_lv_nmos w=16u l=0.2u ng=4          ; the sampling edge, at least the strength of 10 um at 0.2 um
XMD2 mid trkb vss vss sg13_lv_nmos w=16u l=0.2u ng=4          ; same as XMD1

.ends bootstrap_switch
