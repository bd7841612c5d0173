* Follower bias
.subckt bias iref vbp vdd vss

* reference diode and its copy
XMR iref iref vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4           ; 100 uA, the current density of the follower sources
XMC nd iref vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4             ; 100 uA into the NMOS diode

* NMOS mirror, one to five
* L is 2 um and Vgs is about 0.62 V at typical, which puts nd close to vbp and gives the diode
* and the ten outputs nearly the same Vds. At 10 um / 1 um nd fell to 0.45 V and the copy ran
* 13% high at fast_hot.
XMND nd nd vss vss sg13_lv_nmos w=8u l=2u ng=2                 ; 0.8% sigma of the ratio, Vds 0.59 V at slow_cold
XMN vbp nd vss vss sg13_lv_nmos w=40u l=2u ng=10               ; 500 uA, ten fingers of the diode's size

* follower gate diode, five units
* The units are the follower sources' own, at half a follower's width and current, so each
* follower's ten units copy 1 mA. The clock start kicks vbp down by about 25 mV through the
* gate-drain capacitance of the 160 source fingers, and the diode at 0.5 mA gives about 200 ohm
* on 11 pF, so vbp recovers within the 20 ns that every run discards.
XMD1 vbp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMD2 vbp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMD3 vbp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMD4 vbp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XMD5 vbp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4

.ends bias
