latskew datasheet
=================

latskew is the two-way time-interleaved sampling front end of a 1 GS/s, 8-bit ADC on IHP SG13G2. Two identical channels sample a differential input on opposite phases of a 500 MHz clock, each holds its sample on a source follower for its sub-ADC, and a background loop removes the timing skew between them by stepping a delay line in channel B's clock path. You provide the clocks, the input, a 100 uA reference sink and the detector's sample stream, and the front end presents held samples to two 8-bit sub-ADC inputs.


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

clkn must be the complement of clkp. A phase error between them adds to the skew between the channels, and the two together must stay within the delay line's range below and above code 32 (Performance).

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

Every figure in the table comes from the clean-clone CI run at commit e46f6c3 (``signoff run`` on signoff/latskew.toml and on each drawn block's configuration). Transistor figures are from the extracted blocks, every block of the front end drawn, and the rows with two draws carry mismatch seeds 1 and 2. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives) and fast_hot (ff, 1.26 V, 100 C, bcs passives). Every row of the specification is met, and the range below and above code 32 is given for the skew it must cover (see Skew before correction).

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
     - -64.0, -65.5
     - -64.9, -59.8
     - -62.1, -66.9
     - extracted blocks at the model loop's code
     - met
   * - SFDR of channel A, draws 1 and 2 (dBc)
     - at least 50
     - 60.5, 62.9
     - 54.0, 53.9
     - 62.6, 63.7
     - extracted blocks
     - met
   * - SFDR of channel B, draws 1 and 2 (dBc)
     - at least 50
     - 59.5, 72.3
     - 54.2, 54.4
     - 59.6, 63.6
     - extracted blocks
     - met
   * - SNDR after correction, draws 1 and 2 (dB)
     - at least 44
     - 53.9, 49.8
     - 50.7, 51.1
     - 54.0, 50.5
     - extracted blocks
     - met
   * - SNDR, nominal devices, codes 32 and 32 (dB)
     - at least 44
     - 64.4
     -
     -
     - extracted blocks
     - met
   * - Delay range, codes 0 to 63 (ps)
     - at least 4
     - 7.23
     - 7.85
     - 6.09
     - extracted blocks
     - met
   * - Delay range below and above code 32 (ps)
     -
     - 4.01, 3.22
     - 3.30, 4.56
     - 3.70, 2.40
     - extracted blocks
     -
   * - Smallest delay step (fs)
     - above 0
     - 83.5
     - 17.1
     - 63.4
     - extracted blocks
     - met
   * - Largest delay step (fs)
     - at most 300
     - 138.0
     - 163.9
     - 136.3
     - extracted blocks
     - met
   * - Delay-line jitter, estimate from .noise, worst of codes 0, 32, 63 (fs)
     - at most 60
     - 30.9
     - 36.5
     - 30.8
     - extracted blocks
     - met
   * - Power, both channels with clock paths (mW)
     - at most 12
     - 9.71
     -
     -
     - extracted blocks
     - met
   * - Model delay against transistors, worst code (fs)
     - within 20
     - 3.4
     - 9.3
     - 5.0
     - model against extracted blocks
     - met
   * - Detector bench, failed checks
     - 0
     - 0 (5 listed misses)
     -
     -
     - RTL and model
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
   * - Largest device voltage of the bootstrap switch, draws 1 and 2 (V)
     - at most 1.32
     - 1.246, 1.248
     - 1.200, 1.201
     - 1.294, 1.294
     - extracted blocks at the model loop's code
     - met
   * - Image at typical, stretch (dBc)
     - at most -65
     - -64.0, -65.5
     -
     -
     - extracted blocks
     - missed in draw 1, a stretch row gates nothing
   * - SFDR at typical, stretch (dBc)
     - at least 56
     - 59.5 to 72.3
     -
     -
     - extracted blocks
     - met

The jitter estimate falls from code 0 to code 63 at every corner, from 28.2 fs at typical code 63 to 36.5 fs at slow_cold code 0. The project's own rows also hold: the follower's current source keeps 0.169 V at the positive full-scale peak at slow_cold (at least 0.15 V), the DAC's smallest step is 5.78 mV (at least 3 mV), the skew at codes 32 and 32 with nominal devices is -0.032 ps at typical (within 0.5 ps), and channel B at code 63 samples 2.96 ps before A at code 32 (at most -1.5 ps). Each drawn block has zero DRC errors and an LVS match, and holds its own row at every corner: the core's skew at equal vctrl within 0.004 ps, the DAC's smallest step 5.78 mV, the worst follower's gain error over full scale 4.04% (at most 5%) and the receivers' delay difference 0.000 ps (within 0.1 ps). The channels do not overlap: a channel opens at least 319.9 ps before the other closes, measured against the worst terminals, and each tracks at least 397.9 ps of its 1 ns.

Skew before correction
~~~~~~~~~~~~~~~~~~~~~~

Before correction the six draws showed -2.48 to -0.07 ps of skew. The model's loop took channel B's code to 14 to 34, and the whole-circuit runs at those codes left -0.30 to 0.45 ps, a gain mismatch of -0.151 to 0.137% and an offset difference of -0.93 to -0.18 mV between the channels. The gain mismatch and the offset difference are not corrected, because there is no gain or offset trim. Over twenty draws at typical the skew that a full-scale tone sees at codes 32 and 32 has a sigma of 0.95 ps and a mean of 0.01 ps (``make tone-skew``, commit c3fa813, with only the core drawn, not measured again on the drawn front end), above the 0.6 ps budget. The side of the line above code 32 covers 2.28 ps at its smallest (fast_cold), 2.4 sigma of that skew, so a draw beyond it leaves the code at its rail and part of the skew uncorrected.

Over the acceptance range
-------------------------

The specification holds from 1.14 to 1.26 V and 0 to 100 C. Beside the three locked corners, three crossings of them are the hardest for the delay line: slow_hot (ss devices, wcs passives, 1.14 V, 100 C), fast_low (ff devices, bcs passives, 1.14 V, 100 C) and fast_cold (ff devices, bcs passives, 1.26 V, 0 C). The jitter at slow_hot and fast_low and the delay range and steps at fast_cold are rows of signoff/latskew.toml, so every sign-off run makes them. Those rows come from the CI run at commit e46f6c3 on the drawn blocks. The other figures come from each block's shortest bench, run once at each crossing with ``signoff sim --at``, nominal devices, at commit c3fa813 with only the core drawn (doc/failures.rst, The other crossings).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Figure
     - Limit
     - slow_hot
     - fast_low
     - fast_cold
     - From
   * - Delay-line jitter, worst of codes 0, 32, 63 (fs)
     - at most 60
     - 43.3
     - 34.2
     - 24.8
     - sign-off rows (slow_hot, fast_low), ``signoff sim`` (fast_cold)
   * - Delay range, codes 0 to 63 (ps), below and above code 32
     - at least 4
     - 10.62 (5.75, 4.87)
     - 6.89 (4.09, 2.81)
     - 5.67 (3.39, 2.28)
     - ``signoff sim`` (slow_hot, fast_low), sign-off row (fast_cold)
   * - Smallest and largest delay step (fs)
     - above 0, at most 300
     - 132.2, 194.0
     - 75.4, 142.0
     - 57.1, 115.5
     - as above
   * - SNDR and SFDR, nominal devices, codes 32 and 32 (dB, dBc)
     - at least 44, 50
     - 58.4, 58.6
     - not run
     - not run
     - ``function`` deck, ``signoff sim``
   * - Power (mW)
     - 12, at typical
     - 9.20
     - 9.81
     - 11.49
     - ``signoff sim``
   * - Skew at codes 32 and 32, nominal (ps)
     - within 0.5
     - -0.005
     - 0.008
     - 0.003
     - ``signoff sim``
   * - Follower current-source headroom (V)
     - at least 0.15
     - 0.215
     - 0.309
     - 0.374
     - ``signoff sim``, follower alone
   * - Smallest DAC step (mV)
     - at least 3
     - 5.717
     - 5.827
     - 6.522
     - ``signoff sim``, DAC alone

Device voltages
---------------

The sg13_lv devices are rated for 1.2 V, and with the supply at up to 1.26 V no device of the bootstrap switch sees more than 1.32 V between any two of its gate, source and drain. The image bench prints the largest such voltage of channel A's positive switch from its 256-sample run at the loop's code, and the row switch_voltage holds it to 1.32 V at every corner with both draws (1.200 to 1.294 V in sign-off, commit e46f6c3). Over the crossings and the passive corners beside them, the function deck cut to 60 ns on a 10 ps step (nominal devices, extracted core, a scratch configuration with the extra corners) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest voltage (V)
     - Where
   * - typical
     - 1.247
     - XMA, gate to drain, with trk below vss as tracking starts
   * - slow_cold
     - 1.204
     - XMA, gate to drain
   * - fast_hot
     - 1.295
     - XMB2, gate to source, with trkb above vdd
   * - slow_hot
     - 1.186
     - XMT, gate to drain
   * - fast_low
     - 1.174
     - XMB2, gate to source
   * - fast_cold
     - 1.302
     - XMB2, gate to source
   * - ss, bcs passives, 1.14 V, 0 C
     - 1.203
     - XMA, gate to drain
   * - ss, bcs passives, 1.26 V, 0 C
     - 1.318
     - XMA, gate to drain
   * - ff, wcs passives, 1.14 V, 100 C
     - 1.174
     - XMB2, gate to source
   * - ff, wcs passives, 1.26 V, 100 C
     - 1.295
     - XMB2, gate to source

Layout
------

Every block is drawn by its own Magic script in layout/ from the kit's device generators, and every transistor figure of this datasheet from the CI run comes from the extracted blocks. Each picture was generated by layout/plot.py (``make plot``) from the GDS that the block's script writes.

.. image:: ti_core.png
   :alt: The drawn ti_core, the four sampling switches with their capacitors and both delay lines

ti_core, 167.8 um by 160.7 um: channel A's six rows on the left, channel B mirrored on the right, the input pins on the axis.

.. image:: hold_stage.png
   :alt: The drawn hold stage, follower units on the left and current-source units on the right

hold_stage, 144.5 um by 105.4 um: the four followers' units in the left column and their current sources in the right, each channel in two rows of each, with the bias above.

.. image:: delay_dac.png
   :alt: The drawn delay DAC, the resistor string in one column with the tree beside it

delay_dac, 42.6 um by 285.5 um: the 64-unit string with a dummy at each end, the tree's six levels in columns beside the taps, and the decoupling capacitor at the top.

.. image:: clock_receivers.png
   :alt: The two drawn clock receivers, mirror images about the axis

clock_receivers, 32.0 um by 17.2 um: receiver B is receiver A mirrored about the axis.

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

doc/model_records.txt holds the records behind the last two plots (``make records``, from the same CI run). Run four times as long as in sign-off, the loop's code stays within a band of 8 to 10 codes over its last 256 updates in every draw, and the code after update 128, which the transistor run used, lies inside that band. Over 32768 samples the model's image is -48.4 to -65.2 dBc with channel B at code 32 and -62.8 to -70.2 dBc after the loop; in the draw whose skew at code 32 is smallest (fast_hot draw 1), the loop's wander leaves as much image as code 32 does. The model's SNDR of about 43 dB is set by its sub-ADC, whose 0.5 LSB rms of noise adds to the quantization. These are figures of the model, not of the transistors.

Model
-----

The real-number model in model/ carries the channels, the delay lines, the sub-ADCs and the detector RTL itself. Its parameters come from block simulations at each corner. The delay line takes DAC B's vctrl at every code (the codes lie on a line to within about 1 uV at every corner) and the delay cell's edge against vctrl at twelve control voltages, fitted with delay = t_fixed + t_starved / (1 + k G(vctrl)), where G(vctrl) = 2 n U_T q and the inversion charge q solves 2 q + ln q = (vctrl - V_T) / (n U_T). The starved edge goes as 1 / (G_S + G_W), the fixed and trimmed tail conductances, G is the trimmed device's conductance near zero drain voltage over its beta and k that beta over G_S. G is close to vctrl - V_T in strong inversion and to 2 n U_T exp((vctrl - V_T) / (n U_T)) in weak inversion, where the low codes lie at slow_cold. V_T is the trimmed device's threshold as the starved edge sees it, U_T is kT/q at the corner's temperature, and the slope factor n is held at 1.22, which a fit of the same relation to the trimmed device's DC conductance gives at every corner (1.217 to 1.228). Each channel's gain, offset, bandwidth and sampling instant come from a 96-sample whole-circuit run at codes 32 and 32. The sub-ADC adds 0.5 LSB rms of its own noise and the front end's output noise, which is an estimate from .noise of one follower behind its sampling capacitor (about 150 uV a side at typical). Its full scale is 5% above the held full scale, so a full-scale tone does not clip.

The fitted delay lines from the ``vdl_model`` bench in the clean-clone CI run at commit e46f6c3 (extracted blocks, 5 ps sweep step):

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - v_low (V)
     - 0.2149
     - 0.2046
     - 0.2254
   * - v_step (mV)
     - 6.122
     - 5.778
     - 6.441
   * - t_fixed (ps)
     - 279.72
     - 330.34
     - 246.63
   * - t_starved (ps)
     - 19.09
     - 24.92
     - 21.12
   * - k (1/V)
     - 2.292
     - 2.098
     - 2.251
   * - V_T (V)
     - 0.245
     - 0.307
     - 0.064
   * - U_T (mV)
     - 25.86
     - 23.54
     - 32.16
   * - Fit error at its own points (fs)
     - 3.2
     - 8.7
     - 3.6
   * - Worst code against the transistors (fs)
     - 3.4
     - 9.3
     - 5.0

The delays are measured from the clkn crossing at vdd/2 to the instant that channel B's held samples see, in a sweep that times one clock period a level. The trimmed device alone, run at DC with 2 mV on its drain, follows the same G with n at 1.22 within 2.3% from 0 to 0.65 V, with a threshold of 0.295, 0.235 and 0.143 V at slow_cold, typical and fast_hot. The fitted thresholds lie about 12 mV above those at slow_cold and typical and 73 mV below at fast_hot, where the tail's rise also draws charge through the inverted channel. Runs of the clock path alone, which match each control voltage's delay with a resistor in the trimmed device's place, give it thresholds of 0.305, 0.227 and 0.088 V as the edge sees it, and betas over G_S of 1.95, 1.76 and 1.47 per volt, within a factor of 1.6 of the fitted k. doc/failures.rst gives the attempts.
