* Follower bias
.subckt bias iref vbp vdd vss

* reference diode and its copy
XMR iref iref vdd vdd sg13_lv_pmos w=60u l=0.5u ng=2           ; 100 uA, the current density of the follower sources
XMC nd iref vdd vdd sg13_lv_pmos w=60u l=0.5u ng=2             ; 100 uA into the NMOS diode

* NMOS mirror, one to ten
* L is 2 um and Vgs is about 0.62 V at typical, which puts nd close to vbp and gives the diode
* and the ten outputs nearly the same Vds. At 10 um / 1 um nd fell to 0.45 V and the copy ran
* 13% high at fast_hot.
XMND nd nd vss vss sg13_lv_nmos w=8u l=2u ng=2                 ; 0.8% sigma of the ratio, Vds 0.59 V at slow_cold
XMN vbp nd vss vss sg13_lv_nmos w=80u l=2u ng=20               ; 1 mA, twenty fingers of the diode's size

* follower gate diode, five units
* The clock start kicks vbp down by about 25 mV through the gate-drain capacitance of the 80
* source fingers. The diode at 1 mA gives about 100 ohm on 11 pF, and vbp is back within 0.1 mV
* by 8 ns. The units are the follower sources' own, to keep 1 mA in each follower.
XMD1 vbp vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=4
XMD2 vbp vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=4
XMD3 vbp vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=4
XMD4 vbp vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=4
XMD5 vbp vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=4

.ends bias
