latskew delay line: channel B's sampling instant at a list of control voltages, one a clock period
.include subadc_load.spice

* supply and reference
VDD vdd 0 {vdd}
IREF iref 0 100u                           ; bench sink
RREF iref 0 1meg                           ; its output resistance

* clocks, 50 ohm and 30 ps edges
* Channel A samples as clkp falls at 0.03 ns plus every 2 ns, and B as clkn falls 1 ns later.
VCKP ckp 0 pulse({vdd} 0 0.03n 30p 30p 0.97n 2n)
VCKN ckn 0 pulse(0 {vdd} 0.03n 30p 30p 0.97n 2n)
RCKP ckp clkp 50
RCKN ckn clkn 50

* differential ramp through the common mode in every period
* 0.75 V/ns a side crosses 0.3 V at 1.34 ns plus every 2 ns and stays linear 0.2 ns either side,
* which covers B's sampling instant at every corner and control voltage. It returns while B holds.
* The offset sources add 10 mV to the difference in the two periods that calibrate the held slope.
VINP sigp offp pulse(0.15 0.45 1.14n 0.4n 0.1n 0.06n 2n)
VINN sign offn pulse(0.45 0.15 1.14n 0.4n 0.1n 0.06n 2n)
VOFFP offp 0 pwl(@OFFSET_P@)
VOFFN offn 0 pwl(@OFFSET_N@)
RINP sigp inp 25
RINN sign inn 25

* channel B's control voltage, one level a period
* The levels are DAC B's own tap voltages from its operating point. They are driven through 100 ohm
* rather than the DAC's 39k to 575k, so that vctrl_b settles while B holds, and DAC B's decoupling
* capacitor holds vctrl_b against the starved edge's kick as it does in the DAC.
VCONTROL control 0 pwl(@LEVELS@)
RCONTROL control vctrl_b 100
XCDECB vctrl_b 0 cap_cmim w=32u l=32u

* channel A's control voltage at code 32
* DAC A stands as its Thevenin equivalent: its code-32 tap, which DAC B's operating point gives,
* through about the tree's output resistance and a copy of its decoupling capacitor, so the starved
* edge's kick on vctrl_a recovers over many periods as it does through the tree. Channel A enters
* the sweep only through the non-overlap and track prints, and its 138 transistors cost a fifth of
* every sweep's time.
VCONTROLA controla 0 @CONTROL_A@
RCONTROLA controla vctrl_a 30k
XCDECA vctrl_a 0 cap_cmim w=32u l=32u

* latskew without its DACs
XCK clkp clkn dina dinb vdd 0 clock_receivers
XCORE inp inn dina dinb douta doutb vctrl_a vctrl_b sap san sbp sbn hold_a hold_b vdd 0 ti_core
XHOLD sap san sbp sbn outap outan outbp outbn iref vdd 0 hold_stage

* wire loads between blocks, as in latskew
XCWIP inp 0 cparasitic c=20f
XCWIN inn 0 cparasitic c=20f
XCWCP dina 0 cparasitic c=6f
XCWCN dinb 0 cparasitic c=6f
XCWVA vctrl_a 0 cparasitic c=10f
XCWVB vctrl_b 0 cparasitic c=10f
XCWAP outap 0 cparasitic c=25f
XCWAN outan 0 cparasitic c=25f
XCWBP outbp 0 cparasitic c=25f
XCWBN outbn 0 cparasitic c=25f

* sub-ADC inputs
XLAP outap heldap hold_a vdd 0 subadc_load
XLAN outan heldan hold_a vdd 0 subadc_load
XLBP outbp heldbp hold_b vdd 0 subadc_load
XLBN outbn heldbn hold_b vdd 0 subadc_load

* The holding channel's nodes float, so the operating point goes straight to gmin stepping
.option noopiter
.save v(vdd) v(clkn) v(sbp) v(sbn) v(xcore.xsbp_gate) v(xcore.xsap_gate)

.control
let half = 0
let start = 0
let open_level = 0
let close_level = 0
let level = 0
let nonoverlap_ps = 0
let track_a_ps = 0
let track_b_ps = 0

* Run on the step that the caller gives
* The vdl and vdl_model benches take 5 ps. On a 10 ps step the simulator's own choice of steps
* slid by about 1 ps against B's edge at a few levels, which moved single delays by up to 80 fs and
* gave a negative step at fast devices, 1.26 V and 0 C. latskew/sweep.py reads each instant from a
* quintic through the samples around its crossing, because a straight line between samples moved
* the delays by up to 100 fs with the steps' place.
tran @STEP@ @STOP@
let half = v(vdd)[0]/2
print half

* write what the instants are read from
let clock = v(clkn)
let gate = v(xcore.xsbp_gate)
let difference = v(sbp) - v(sbn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clock gate difference

* non-overlap and track time in the periods asked for
* A switch opens when its gate falls to about its input plus vdd/2, taken at the positive
* full-scale input, and the other closes when its gate rises past its lower terminal plus
* vdd/2, taken at the negative full scale that its held sample nearly is near Nyquist.
let open_level = 0.425 + half
let close_level = 0.175 + half
let level = 0.3 + half
foreach period @EDGES@
  let start = 2e-9*($period - 1) + 0.83e-9
  meas tran b_open when v(xcore.xsbp_gate)=$&open_level fall=1 td=$&start
  meas tran a_close when v(xcore.xsap_gate)=$&close_level rise=1 td=$&start
  let start = start + 1e-9
  meas tran a_open when v(xcore.xsap_gate)=$&open_level fall=1 td=$&start
  meas tran b_close when v(xcore.xsbp_gate)=$&close_level rise=1 td=$&start
  let nonoverlap_ps = (a_close - b_open)*1e12
  print nonoverlap_ps
  let nonoverlap_ps = (b_close - a_open)*1e12
  print nonoverlap_ps

  * track time, closing to opening through the common mode plus vdd/2
  let start = start - 2e-9
  meas tran b_track_start when v(xcore.xsbp_gate)=$&level rise=1 td=$&start
  let start = start + 1e-9
  meas tran b_track_end when v(xcore.xsbp_gate)=$&level fall=1 td=$&start
  meas tran a_track_start when v(xcore.xsap_gate)=$&level rise=1 td=$&start
  let start = start + 1e-9
  meas tran a_track_end when v(xcore.xsap_gate)=$&level fall=1 td=$&start
  let track_a_ps = (a_track_end - a_track_start)*1e12
  let track_b_ps = (b_track_end - b_track_start)*1e12
  print track_a_ps track_b_ps
end
.endc
.end
