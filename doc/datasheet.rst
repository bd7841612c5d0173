latskew datasheet
=================

latskew is the two-way time-interleaved sampling front end of a 1 GS/s, 8-bit ADC on IHP SG13G2. Two identical channels sample a differential input on opposite phases of a 500 MHz clock, each holds its sample on a source follower for its sub-ADC, and a background loop removes the timing skew between them by stepping a delay line in channel B's clock path. You provide the clocks, the input, a 100 uA reference sink and the detector's sample stream, and the front end presents held samples to two 8-bit sub-ADC inputs.

.. image:: ti_core.png
   :alt: The drawn ti_core, the four sampling switches with their capacitors and both delay lines

The drawn core, 145 um by 139 um, drawn by layout/plot.py (``make plot``) from the GDS that layout/ti_core.tcl writes.

Operation
---------

Channel A tracks while clkp is high and takes the even samples when clkp falls. Channel B tracks while clkn is high and takes the odd samples 1 ns later, when clkn falls. Each channel samples onto 150 fF of cap_cmim a side through a bootstrapped NMOS switch, and a PMOS source follower biased at about 1 mA a side drives the sub-ADC input while the channel holds. hold_a and hold_b are high while each channel holds and clock the sub-ADC inputs.

Each clock path runs through a current-starved delay cell. Its input NMOS returns to vss through a strong fixed NMOS in parallel with a weaker one whose gate, vctrl, comes from a 6-bit rppd resistor-string DAC. A higher code raises vctrl, adds current to the starved edge and makes the channel sample earlier. Channel A's DAC is tied to code 32 inside latskew, and channel B's code comes from the code pins.

Skew correction
---------------

The skew detector (rtl/skew_detector.sv) runs on a 125 MHz clock beside the sub-ADCs. On each clock it takes one triplet of sub-ADC codes, an even sample of channel A, the odd sample of channel B after it and the next even sample, and adds odd times (even_next - even_first) into a 29-bit sum. For an input below fs/2 the mean of that product is proportional to how late channel B samples, with a gain of about 3.7e-3 LSB^2 per fs per triplet at 488 MHz and full scale. Every 4096 triplets the detector steps channel B's code by one in the sign of the sum and clears it, so the code walks to the point where the skew is zero and then dithers about it.

Near Nyquist the detector's gain is small, and each decision carries about 300 fs of noise from the sub-ADC's own noise of 0.5 LSB rms. The code therefore wanders by a few steps about its target. Without that noise, a coherent tone's quantization error would leave dead bands several codes wide where the sum is exactly zero. An input above fs/2 reverses the detector's sign and drives the code to a rail. Drive the code pins from the detector's code output, and release the detector's reset once the sub-ADC codes are valid. Reset sets the code to 32.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - vdd, vss
     - supply
     - 1.2 V, 1.14 to 1.26 V
   * - inp, inn
     - analog in
     - common mode 0.3 V, 0.5 Vppd differential full scale
   * - clkp, clkn
     - clock in
     - 500 MHz, rail to rail, opposite phases
   * - iref
     - analog in
     - sink 100 uA from this pin
   * - code5 to code0
     - digital in
     - channel B delay code, code5 the MSB, from the detector
   * - outap, outan, outbp, outbn
     - analog out
     - follower outputs, about 0.85 V common mode, to the sub-ADC inputs
   * - hold_a, hold_b
     - digital out
     - high while each channel holds, to clock the sub-ADC inputs

The detector's ports are listed in README.md under Skew detector.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - 0 to 100 C
   * - Sample rate
     - 1 GS/s, two channels at 500 MS/s
   * - Input
     - 0.5 Vppd full scale at 0.3 V common mode, first Nyquist zone, from 50 ohm differential
   * - Load
     - an 8-bit sub-ADC input per side, 150 fF sampled on its bottom plate while the channel holds

Performance
-----------

Every figure comes from the clean-clone CI run at commit e918891 (``signoff run signoff/latskew.toml`` and ``signoff run signoff/ti_core.toml``). The delay cell and its DAC have since been redesigned (doc/failures.rst, the model's entry). The model's row and the detector bench's row come from ``signoff sim`` runs of the redesigned line, and the other rows are still those of the earlier line. Transistor figures are from the extracted core with the other blocks as schematics, and the rows with two draws carry mismatch seeds 1 and 2. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives) and fast_hot (ff, 1.26 V, 100 C, bcs passives).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 14 10

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - From
     - Status
   * - Image after correction, 488.28125 MHz, 0.5 Vppd, 256 samples, draws 1 and 2 (dBc)
     - at most -55
     - -67.0, -71.3
     - -64.9, -64.3
     - -65.6, -79.0
     - extracted core at the model loop's code
     - met
   * - SFDR of channel A, draws 1 and 2 (dBc)
     - at least 50
     - 65.3, 67.7
     - 57.7, 57.4
     - 60.7, 60.5
     - extracted core
     - met
   * - SFDR of channel B, draws 1 and 2 (dBc)
     - at least 50
     - 66.4, 67.4
     - 57.4, 57.7
     - 60.9, 62.3
     - extracted core
     - met
   * - SNDR after correction, draws 1 and 2 (dB)
     - at least 44
     - 56.0, 58.0
     - 56.0, 55.8
     - 55.3, 57.9
     - extracted core
     - met
   * - SNDR, nominal devices, codes 32 and 32 (dB)
     - at least 44
     - 67.3
     -
     -
     - extracted core
     - met
   * - Delay range, codes 0 to 63 (ps)
     - at least 4
     - 7.37
     - 9.52
     - 6.23
     - extracted core
     - met
   * - Smallest delay step (fs)
     - above 0
     - 76.9
     - 101.5
     - 64.2
     - extracted core
     - met
   * - Largest delay step (fs)
     - at most 300
     - 159.4
     - 189.3
     - 138.3
     - extracted core
     - met
   * - Delay-line jitter, estimate from .noise, worst of codes 0, 32, 63 (fs)
     - at most 60
     - 50.2
     - 58.9
     - 51.0
     - extracted core
     - met
   * - Power, both channels with clock paths (mW)
     - at most 12
     - 9.01
     -
     -
     - extracted core
     - met
   * - Model delay against transistors, worst code (fs)
     - within 20
     - 4.6
     - 9.3
     - 7.7
     - model against extracted core, ``signoff sim`` of the redesigned line
     - met
   * - Detector bench, failed checks
     - 0
     - 0 (5 listed misses)
     -
     -
     - RTL and model, ``signoff sim`` with the redesigned line's defaults
     - met
   * - Detector reset test, unknown output bits
     - 0
     - 0
     -
     -
     - RTL in Icarus
     - met
   * - Detector flow, routing violations
     - 0
     - 0
     -
     -
     - stock OpenROAD flow
     - met
   * - Detector flow, setup and hold slack, 5% derate (ns)
     - at least 0
     -
     - slow: 1.414, 0.208
     - fast: 5.248, 0.114
     - routed detector
     - met
   * - Image at typical, stretch (dBc)
     - at most -65
     - -67.0, -71.3
     -
     -
     - extracted core
     - met
   * - SFDR at typical, stretch (dBc)
     - at least 56
     - 65.3 to 67.7
     -
     -
     - extracted core
     - met

The jitter estimate falls from code 0 to code 63 at every corner, from 45.7 fs at typical code 63 to 58.9 fs at slow_cold code 0. The project's own rows also hold: the follower's current source keeps 0.169 V at the positive full-scale peak at slow_cold (at least 0.15 V), the DAC's smallest step is 5.99 mV (at least 3 mV), the skew at codes 32 and 32 with nominal devices is -0.003 ps at typical (within 0.5 ps), channel B at code 63 samples 2.69 ps before A at code 32 (at most -1.5 ps), and the drawn core has zero DRC errors, an LVS match and a skew within 0.003 ps at equal vctrl at every corner.

Before correction the six draws showed -1.15 to 1.61 ps of skew. The model's loop took channel B's code to 26 to 44, and the whole-circuit runs at those codes left -0.30 to 0.02 ps, a gain mismatch of -0.07 to 0.12% and an offset difference of -0.39 to 0.18 mV between the channels. The gain mismatch and the offset difference are not corrected, because there is no gain or offset trim.

Main curves
-----------

The plots are drawn by latskew/plots.py (``make datasheet-plots``) from the sign-off run named under Performance and from the model's records of that run (``make records``). Each plot carries a line naming its generator and run.

.. image:: delay_code.png
   :alt: Channel B's delay against code at the three corners, transistors and model

Delay against code at the three corners, from the ``vdl_model`` bench: the points are the transistors' sweep on the extracted core, the lines the model's delay line fitted to twelve control voltages.

.. image:: spectrum.png
   :alt: Spectra of the held samples before and after correction

Spectra of the interleaved samples for the sign-off draw with the worst image. On the left, the model with that draw's fitted parameters over 32768 samples, with channel B's code held at 32 and after 512 updates of the loop. On the right, the transistors' 256 held samples at the loop's code, from the image bench's whole-circuit run.

.. image:: loop_code.png
   :alt: Channel B's code against update for every sign-off draw

Channel B's code against update for both draws at every corner, from the model's loop with each draw's fitted parameters, run for 512 updates.

doc/model_records.txt holds the records behind the last two plots (``make records``, from the same CI run). Run four times as long as in sign-off, the loop's code stays within a band of 6 to 9 codes over its last 256 updates in every draw, and the code after update 128, which the transistor run used, lies inside that band. Over 32768 samples the model's image is -51.8 to -62.5 dBc with channel B at code 32 and -64.9 to -72.3 dBc after the loop. The model's SNDR of about 43 dB is set by its sub-ADC, whose 0.5 LSB rms of noise adds to the quantization. These are figures of the model, not of the transistors.

Model
-----

The real-number model in model/ carries the channels, the delay lines, the sub-ADCs and the detector RTL itself. Its parameters come from block simulations at each corner. The delay line takes DAC B's vctrl at every code (the codes lie on a line to within about 1 uV at every corner) and the delay cell's edge against vctrl at twelve control voltages, fitted with delay = t_fixed + t_starved / (1 + k G(vctrl)), where G(vctrl) = 2 n U_T q and the inversion charge q solves 2 q + ln q = (vctrl - V_T) / (n U_T). The starved edge goes as 1 / (G_S + G_W), the fixed and trimmed tail conductances, G is the trimmed device's conductance near zero drain voltage over its beta and k that beta over G_S. G is close to vctrl - V_T in strong inversion and to 2 n U_T exp((vctrl - V_T) / (n U_T)) in weak inversion, where the low codes lie at slow_cold. V_T is the trimmed device's threshold as the starved edge sees it, U_T is kT/q at the corner's temperature, and the slope factor n is held at 1.22, which a fit of the same relation to the trimmed device's DC conductance gives at every corner (1.217 to 1.228). Each channel's gain, offset, bandwidth and sampling instant come from a 96-sample whole-circuit run at codes 32 and 32. The sub-ADC adds 0.5 LSB rms of its own noise and the front end's output noise, which is an estimate from .noise of one follower behind its sampling capacitor (about 150 uV a side at typical). Its full scale is 5% above the held full scale, so a full-scale tone does not clip.

The fitted delay lines of the redesigned cell from the ``vdl_model`` bench (``signoff sim`` at each corner, extracted core, 5 ps sweep step):

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - v_low (V)
     - 0.2151
     - 0.2048
     - 0.2257
   * - v_step (mV)
     - 5.742
     - 5.418
     - 6.041
   * - t_fixed (ps)
     - 278.18
     - 322.75
     - 246.95
   * - t_starved (ps)
     - 18.67
     - 25.05
     - 20.23
   * - k (1/V)
     - 2.344
     - 2.093
     - 2.344
   * - V_T (V)
     - 0.254
     - 0.316
     - 0.083
   * - U_T (mV)
     - 25.87
     - 23.54
     - 32.16
   * - Fit error at its own points (fs)
     - 3.3
     - 7.9
     - 7.0
   * - Worst code against the transistors (fs)
     - 4.6
     - 9.3
     - 7.7

The delays are measured from the clkn crossing at vdd/2 to the instant that channel B's held samples see, in a sweep that times one clock period a level. The trimmed device alone, run at DC with 2 mV on its drain, follows the same G with n at 1.22 within 2.3% from 0 to 0.65 V, with a threshold of 0.295, 0.235 and 0.143 V at slow_cold, typical and fast_hot. The fitted thresholds lie about 20 mV above those at slow_cold and typical and 60 mV below at fast_hot, where the tail's rise also draws charge through the inverted channel. Runs of the clock path alone, which match each control voltage's delay with a resistor in the trimmed device's place, give it thresholds of 0.305, 0.227 and 0.088 V as the edge sees it, and betas over G_S of 1.95, 1.76 and 1.47 per volt, within a factor of 1.6 of the fitted k. doc/failures.rst gives the attempts.
