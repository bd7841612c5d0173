* Follower bias
.subckt bias iref vbp vdd vss

* reference diode
XMD iref iref vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12           ; one unit of the follower current sources

* noise filter
* The corner sits near 60 MHz, set by the 8 pF of gates of the 40 source units. A slower
* filter let vbp drift through the whole record after the clocks started, which put sidebands
* next to the tone.
XRF iref vbp vss rppd w=2u l=2u                                ; about 300 ohm, vbp settles within the first 20 ns
XCF vbp vdd cap_cmim w=20u l=20u                               ; referred to vdd, like the source gates

* wire loads
XCW1 vbp vss cparasitic c=20f                                  ; route to four follower sources

.ends bias
