* Bootstrapped sampling switch
.subckt bootstrap_switch vin vout trk trkb vdd vss

* sampling switch
* Drawn as 16 fingers, each of which takes its own length draw in the extracted netlist. That
* averages the 2 nm sigma of L that sets the mismatch of the injected charge.
XMS vout gate vin vss sg13_lv_nmos w=20u l=0.13u ng=16          ; 43 to 48 ohm at slow_cold, about 17 ps with Cs and the follower input

* boost capacitor, charged to vdd while holding
XCB top bottom cap_cmim w=24u l=24u                             ; 0.87 pF, still 9.9 times the 79 fF of gate node and top plate at bcs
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

* lift pgate at the sampling edge
* pgate goes to vdd rather than to the top plate, so it never rises above vdd. XMT is then only
* nearly off until the bottom plate is released, which is enough for the discharge to win.
XMH pgate trk vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2          ; lifts pgate within a few ps of the fall of trk

* discharge the gate
* The upper device keeps its gate at vdd, so neither device sees the boosted gate across it. The
* lower device turns on with trkb and sets the sampling instant, so its four fingers, each with
* its own L draw once extracted, average that draw. The upper one, with a full gate drive, moves
* the instant far less.
XMD1 gate vdd mid vss sg13_lv_nmos w=16u l=0.2u ng=4          ; the sampling edge, at least the strength of 10 um at 0.2 um
XMD2 mid trkb vss vss sg13_lv_nmos w=16u l=0.2u ng=4          ; same as XMD1

.ends bootstrap_switch
