* Switch driver
* d falls on the starved edge and the channel samples: dq rises, df falls, trkb rises and the
* bootstrap switch's gate is discharged. trk, the NOR of dq and trkb, falls one stage before trkb
* rises, so the gate charger is off before the discharge starts. d rises on the fast edge and the
* channel tracks again.
* An sg13_lv PMOS gives about a quarter of an NMOS's current per um at L 0.2 um, so each rising
* edge has about four times the width. Every device that switches the sampling edge has at least
* 3.2 square um of gate, so that its Vth draw stays small against the edge's few tens of ps.
.subckt switch_driver d trk trkb hold vdd vss

* edge buffer
* The first inverter's gates are all that the starved node sees of the driver, so the node's
* charge stays on the delay cell's cap_cmim.
XMQP dq d vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8      ; sampling edge, a 35 to 60 ps transition from the slow starved edge
XMQN dq d vss vss sg13_lv_nmos w=12u l=0.3u ng=2      ; track start, 3.6 square um
XMRP df dq vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4     ; track start
XMRN df dq vss vss sg13_lv_nmos w=16u l=0.2u ng=4     ; sampling edge, 3.2 square um

* sampling-edge gate
XMPA trkb df vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8   ; sampling edge, drives the discharge and release devices of both switches
* At 12 um trkb fell fast enough at the track start to pull trk 70 to 90 mV below vss through the
* NOR's gates, which put 1.33 to 1.36 V across XMA's gate and drain at 1.26 V. At 6 um trk dips less.
XMNA trkb df vss vss sg13_lv_nmos w=6u l=0.2u ng=4    ; track start

* track phase: trk = NOR(dq, trkb)
* The dq-gated PMOS sits next to trk, so dq turns the charger off one stage before trkb starts
* the discharge. The PMOS pair at 32 um pulls trk up quickly enough at the track start to hold its
* dip below vss to about 60 mV at ss, 1.26 V, 0 C with bcs passives.
XMP3A trkp trkb vdd vdd sg13_lv_pmos w=32u l=0.2u ng=4
XMP3B trk dq trkp vdd sg13_lv_pmos w=32u l=0.2u ng=4
XMN3A trk dq vss vss sg13_lv_nmos w=8u l=0.2u ng=2     ; trk falls one stage ahead of trkb at the sampling edge
XMN3B trk trkb vss vss sg13_lv_nmos w=2u l=0.2u        ; holds trk low while the channel holds

* sub-ADC hold clock
XMP4 hold df vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2      ; drives the sub-ADC load's switches
XMN4 hold df vss vss sg13_lv_nmos w=1.5u l=0.2u

.ends switch_driver
