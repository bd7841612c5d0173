Design review
=============

The plan of latskew was reviewed before design work began by working concrete cases through it, and only faults that could be shown were reported. The table keeps each finding with the fix that the plan took and the test or run that covers it. Findings marked serious each have a bench or test.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At each clock edge one channel's switch closed before the other's opened, because the sampling edge is the slow starved one. The other channel's held charge then shared onto the sample and gave an image of -49 to -52 dBc that the skew loop cannot see.
     - serious
     - The switch driver delays the closing edge through two inverters and a NAND gate, so a channel opens before the other closes at every corner and code.
     - ``vdl`` bench prints ``nonoverlap_ps`` at codes 0 and 63 at every corner; ``image`` row
   * - 2
     - An NMOS sub-ADC switch at the 0.9 V follower output never turned on, so the follower ran unloaded.
     - serious
     - The sub-ADC input model is a PMOS switch (an NMOS barely conducts at the 0.6 to 1.0 V follower output) onto 150 fF, clocked by ``hold_x``, with a half-size dummy that cancels its gate feedthrough. The held sample is read on that capacitor after its switch opens. ``hold_x`` falls one gate after the delay cell output rises, well before tracking restarts.
     - ``function`` and ``image`` benches read the sub-ADC capacitors (benches/subadc_load.spice)
   * - 3
     - The offset difference between the channels had no budget, and its fs/2 tone alone can take SNDR to 44 dB.
     - serious
     - Offset sigma 0.7 mV and gain-mismatch sigma 0.06% are budgeted. The follower and its current source are large devices split into separate instances.
     - ``function`` row with two mismatch draws at every corner; ``image`` prints ``fs2_dbc``
   * - 4
     - A jitter rule of 10 V/ns into 20 fF could not meet 60 fs, because .noise at the trip point returns gamma A kT/C.
     - serious
     - Jitter is budgeted as sqrt(gamma A kT C)/I with about 1 mA of edge current. The bench holds the delay cell alone at its trip point from a quiet source.
     - ``jitter`` row at codes 0, 32 and 63
   * - 5
     - With 0.1 V across the follower's current source at the slow_cold positive peak, a moderate-inversion source lost 4 to 13% of its current and HD3 failed SFDR.
     - serious
     - The follower is wide enough for Vsg of at most 0.56 V at ss, 0 C and 1 mA.
     - ``sfdr_a`` and ``sfdr_b`` rows at slow_cold; ``headroom`` bench (DC transfer at full scale)
   * - 6
     - Seven short stages per clock path gave 1.2 to 1.7 ps of skew sigma, more than a 4 ps line with code 32 off centre can correct.
     - serious
     - At most five stages from clock pin to switch gate, all with L of 0.2 um or more, and code 32 within 10% of the middle of the range. The first cut keeps L of 0.2 um in the clock receiver, delay cell and driver, but the switch's gate discharge uses 0.13 um and its sampling edge also waits for the track-phase inverter. Its skew sigma is about 1.5 ps, so the delay range was widened to 8 to 11 ps, with code 32 at 46 to 63% of it (doc/failures.rst).
     - ``image`` row; ``vdl_range`` row
   * - 7
     - CI time left out the 64-code sweeps, and the transmission-gate trees were most of the devices in every run.
     - serious
     - The sweep runs one sampling edge a code from its operating point with a fixed fine step only around the edge. The image bench visits only the codes its search needs. The trees use single-type pass devices except one branch.
     - Run times in README.md
   * - 8
     - The bench pushed 100 uA into iref, which a PMOS diode cannot sink.
     - serious
     - The bench sinks 100 uA from iref through a current sink with 1 Mohm of output resistance.
     - every transistor row
   * - 9
     - The layout fault was to sit in the configuration of kind models, which runs no LVS.
     - serious
     - ti_core gets its own configuration of kind analog for DRC, LVS and the layout fault.
     - not built yet (listed in signoff/pending)
   * - 10
     - A boost capacitor of 5 times the gate capacitance gives only 0.83 VDD of gate drive.
     - minor
     - The boost capacitor was sized at 9 times the gate and top-plate capacitance, and the follower's input counts in Ron times C. The gate is now also precharged from vdd as tracking starts, so a 0.73 pF capacitor gives the gate drive that 0.87 pF gave alone, within 3 mV at typical (doc/failures.rst).
     - ``function`` and ``image`` rows
   * - 11
     - With a coherent tone and no noise, 8-bit quantization biased the detector's sum by 1 to 2.5 ps, so the loop settled on a wrong code.
     - serious
     - The model adds 0.5 LSB rms of sub-ADC noise and the front end's own noise from a fixed seed.
     - not built yet (the model's loop and the detector bench are listed in signoff/pending)

Review of the changes after the first cut
-----------------------------------------

The changes that the first cut's sign-off run called for (the sub-ADC input, the clock path, the bias and the delay sweep) were reviewed in the same way before they were designed, from the requirements and the changed plan alone. Each finding below was worked as a concrete case.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A non-overlap of 15 ps measured at the common mode is not enough. Near Nyquist the closing channel's held sample is nearly the opposite full scale, so its switch conducts once its gate passes 0.175 V plus Vt, 13 to 19 ps earlier than at the common mode, and the margin falls to about -4 ps at slow_cold.
     - serious
     - The vdl bench measures the non-overlap from the opening gate falling through 0.425 V plus vdd/2 to the closing gate rising through 0.175 V plus vdd/2, and it must be at least 15 ps at codes 0 and 63 at every corner.
     - ``vdl`` bench, ``nonoverlap_ps`` at codes 0 and 63, every corner
   * - 13
     - No 100 uA diode can settle vbp within 0.1 mV in 20 ns. On 8.5 pF of gates that needs a time constant under 3.7 ns and a gm/Id above 23 per volt, which weak inversion reaches only with a diode far larger than the mirror allows.
     - serious
     - vbp is driven by a diode of ten units at 1 mA, fed by a one-to-ten NMOS mirror from a copy of the reference diode, for about 100 ohm on 11 pF.
     - ``function`` bench, ``residual_a_first_mv`` against ``residual_a_last_mv`` (and B); doc/failures.rst, bias still settling inside the record
   * - 14
     - The sub-ADC load's reconnect kick settles on the follower with a time constant of 150 to 250 ps, not 110 ps, because the follower's gate floats on Cs during hold and follows its output. The residue after the hold phase is a gain error in each channel.
     - minor
     - The sub-ADC load's reset lets go of its input plate before the sampling plate is grounded again, so the plate floats back near its last sample and the follower is kicked only by the difference of two samples, not by the reference less the signal.
     - ``image`` bench, ``gain_mismatch_pct`` at every corner with both draws
   * - 15
     - Wider devices do not shrink the kit's per-instance L draw, so one device setting a 50 ps stage at L 0.2 um gives 0.37 to 0.73 ps of skew whatever its width.
     - minor
     - The devices that set the sampling edge's slow stages are split into separate instances or drawn longer.
     - ``make skew-seeds`` (20 draws at typical), recorded in README.md
   * - 16
     - A delay read from a held ramp comes out short by the sampling gain (a few percent), and at the default tolerance the held difference converges only to a few tenths of a millivolt, several steps of delay.
     - minor
     - The sweep calibrates the held slope at each corner by adding 10 mV to the input difference at code 32, reads the held difference as the gate falls through the common mode, and runs every transient on a 10 ps maximum step.
     - ``vdl`` bench (``slope`` printed); doc/failures.rst, sweep deck read after the follower had moved the sample
   * - 17
     - A proposal to drop channel A's DAC and take its vctrl from tap 32 of channel B's string through a replica of the code-32 path would leave channel A without a variable delay line of its own, which the specification gives every channel. The matching and noise it was to bring are at the femtosecond level either way (kT/C of each 1.54 pF node, independent per channel, dominates), so only run time, power and area would gain.
     - minor
     - Not taken. Each channel keeps its own delay_dac, with channel A's code pins tied to 32.
     - ``vdl`` and ``jitter`` benches; README.md, simulation time

Repairs after the first sign-off run
------------------------------------

The first cut's sign-off run and a read of its figures found the faults below. Each row gives the repair that was taken and the run that shows it. The figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - R1
     - When the clocks started, vbp was kicked to 0.684 V and recovered with a time constant near 10 ns, so the first 16 samples of each channel missed a sine fit by 1.1 mV rms and SNDR read 52.0 dB at typical.
     - serious
     - vbp is driven by a ten-unit diode at 1 mA from a one-to-ten NMOS mirror. vbp is within 0.03 mV of its settled value from 8 ns on, and the residual of each channel's fit is 0.079 to 0.081 mV over both the first and the last quarter of the record.
     - ``function`` bench, typical, nominal: sndr_db 66.7, ``residual_*_first_mv`` and ``residual_*_last_mv``
   * - R2
     - In sign-off draw 2 the offset difference between the channels was 2.0 to 2.1 mV, the fs/2 tone -44 dBc at every corner, and the function row failed. The bench's sub-ADC input model held most of it.
     - serious
     - The sub-ADC input samples on its bottom plate, with its clamp and input switches split into separate instances, and the sampling switch is split into eight instances. The load's own share fell to 0.20 mV. About 1.05 mV remains in draw 2 from the bootstrap switches' other devices and the followers (open, doc/failures.rst).
     - ``image`` bench, ``fs2_dbc`` and ``offset_difference_mv``, every corner, both draws
   * - R3
     - The channels' gain mismatch was 0.16 to 0.45% against a 0.06% sigma budget, and it held the image after correction at typical draw 2 to -55.2 dBc.
     - serious
     - The image bench prints the gain mismatch and the residual skew beside the image. The load's share fell to 0.01%. What remains, 0.1 to 0.2% in some draws, is the IP's own (open).
     - ``image`` bench, ``gain_mismatch_pct`` and ``skew_after_ps``, every corner, both draws
   * - R4
     - The code picked from the sweep deck's delays left up to 0.59 ps of residual skew, about four steps, because the sweep timed B's gate through a fixed level rather than the instant that the held samples see.
     - serious
     - The sweep deck times B from a held ramp read as the gate falls through the common mode, on a 10 ps step, with its held slope calibrated at each corner. Between codes 32 and 48 the whole-circuit skew changes by -1.283 ps and the sweep's delay by -1.400 ps, 0.12 ps apart against a 87 fs step (open). Halving the whole-circuit run's step moves its skew by 0.5 fs.
     - ``function`` deck at codes 32 and 48 and at a 10 ps step, ``vdl`` bench, typical, nominal (doc/failures.rst, correction overshoot)
   * - R5
     - The skew before correction had a sigma of about 1.5 ps against a 0.6 ps budget, and at fast_hot code 32 sat at 63% of an 8.2 ps range, so only two sigma could be removed on one side.
     - serious
     - Long-L tail devices in the delay cell, split instances on the trkb pull-up, the delay cell's switch and the lower discharge device, a long-L receiver, and a wider trimmed device. Three attempts are recorded. The sigma is 1.00 ps over ten draws (open), and the side above code 32 covers 2.85 ps at typical and 2.44 ps at fast_hot.
     - ``make skew-seeds``; ``vdl`` bench, every corner
   * - R6
     - The non-overlap between the channels was 385 to 590 ps, so at slow_cold a channel tracked only about 0.4 ns of its 1 ns.
     - minor
     - The track-start path was upsized. The non-overlap is 231 to 241 ps at typical, measured against the worst terminals, and each channel tracks 752 to 762 ps. The vdl bench prints the track time beside the non-overlap.
     - ``vdl`` bench, ``nonoverlap_ps``, ``track_a_ps``, ``track_b_ps`` at codes 0 and 63, every corner
   * - R7
     - CI took 37 minutes and 196 core-minutes, close to the limit on a machine with only two cores. The sweep rebuilt the circuit for every code.
     - serious
     - The sweep sets its code pins with ``alter`` and keeps gmin stepping only, the image bench takes its skew before correction from the short skew deck and runs the sweep in batches, and each planted fault fails the shortest bench that catches it. A clean-clone run still took 159.8 core-minutes against 150 (open), recorded in README.md.
     - ``.ci/run`` on a clean clone (README.md, simulation settings and time)
   * - R8
     - On a fresh clone with an empty HOME, ``make test`` stopped with "No module named pytest", because only .ci/run built the virtual environment.
     - minor
     - The Makefile builds build/venv from requirements.txt for every target that needs it, and .ci/run calls ``make test``.
     - ``make test`` on a fresh clone with an empty HOME and a minimal PATH (86 passed)

Review of the model's loop and the shorter fit run
--------------------------------------------------

Two changes were reviewed in the same way before they were built, from the requirements and the changed plan alone: channel A's DAC without its tree, to save simulation time, and the image bench's new way to its code (block simulations, a 128-sample whole-circuit run at codes 32 and 32, the model's loop, then the 256-sample run at the loop's code). The first change was dropped.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - If each channel's first-order bandwidth were given to the model on top of a skew taken from the held samples' phases, the tracking lag would count twice. With 40 ps of tracking time constant, a 1% difference between the channels left 406 fs of residual skew.
     - serious
     - The model takes each channel's phase at the tone from the held-sample fit. The bandwidth only splits it, so channel B's sampling instant is the fitted skew plus the difference of the two lags, and the model's phase difference at the tone equals the fitted one.
     - tests/test_model.py, ``test_channel_model_puts_the_skew_into_b``; ``image`` bench, ``skew_after_ps``
   * - M2
     - A delay-cell bench without DAC B's 1.54 pF decoupling capacitor let the starved edge kick vctrl by several millivolts, so its delays came out 50 to 240 fs short of the circuit's.
     - serious
     - The sweep deck keeps a copy of DAC B's capacitor on vctrl_b, driven through 100 ohm, and the delay cell's curve and the sweep over the taps come from the same deck.
     - ``vdl_model`` bench, ``model_delay`` row, every corner
   * - M3
     - Channel A without its tree no longer has the 6-bit resistor-string DAC that the specification puts on every delay line.
     - serious
     - The change was dropped, and channel A keeps delay_dac with its code tied to 32. CI's time was cut instead by timing channel B over all the levels in one periodic run.
     - circuit/latskew.spice; CI's time in README.md
   * - M4
     - The code after the last update is a random point of the loop's wander, about 300 fs of skew at the 95th percentile, which can cost the stretch image row at typical.
     - minor
     - None. The image row takes the code that the loop reaches after its last update, as a running loop would present it. ``make records`` runs the loop four times longer and records its wander.
     - ``image`` row; doc/model_records.txt

Margins over the acceptance range
---------------------------------

The specification holds from 1.14 to 1.26 V and 0 to 100 C, and the landed front end was weak across that range: the delay-line jitter reached 69.6 to 77.2 fs at slow devices, 1.14 V and 100 C (slow_hot) and 55.4 to 60.5 fs at fast devices, 1.14 V and 100 C (fast_low), the delay range fell to 5.32 ps at fast devices, 1.26 V and 0 C (fast_cold), the bootstrap switch put up to 1.353 V across its devices, and the tone's skew had a sigma of 0.90 ps. The plan of the clock path's redesign was reviewed three times before it was built. The rows below give each finding with the fix that was taken and the run that covers it. Findings 12, 15 and 16 are those of the plan's own review that bear on these margins; C1 to C5 and D1 to D3 come from the two reviews of the redesign, each from the requirements and the changed plan alone.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A buffer that cut the starved node from about 150 to 50 fF at held currents cut the range above code 32 at fast_hot from 2.50 to about 0.83 ps, and starving the edge to win it back took the slow_hot jitter to about 96 fs, because at a given range the jitter goes as one over the square root of the node's charge.
     - serious
     - The switch driver's first inverter (XMQP, XMQN, 8 and 3.6 square um) isolates its gates from the starved node, which keeps its charge on a 65 fF cap_cmim (XCL). The edge current rose with it: the input device went from 16 um to 58 um and the tails to 116 um and 144 um at L 1 um.
     - ``jitter`` rows at the three corners and at slow_hot and fast_low (30.9, 36.5 and 30.8 fs at the corners, 43.3 fs at slow_hot and 34.2 fs at fast_low, CI at c3fa813); ``vdl`` bench, ``range_below_ps`` and ``range_above_ps``
   * - 15
     - The range is smallest where the edge current is largest. At ff, 1.26 V and 0 C the fixed tail carries about 12% more current than at fast_hot, and a line re-centred to 1.8 ps above code 32 at fast_hot had about 1.6 ps there.
     - serious
     - The range and step rows hold at fast_cold (fast_hot with temp 0) as rows of the project's own, and the line was sized there: the DAC's taps run from 0.18 to 0.50 vdd, where the trimmed device starts in weak inversion, which brings code 32 near the middle of the range at every corner.
     - ``vdl_range_fast_cold``, ``vdl_step_min_fast_cold`` and ``vdl_step_max_fast_cold`` rows (5.55 ps, 2.24 ps of it above code 32, steps of 55.9 to 112.6 fs, CI at c3fa813)
   * - 16
     - The skew sigma and the range were budgeted on ramps through the common mode, but the loop must remove the skew that a full-scale tone sees, which in sign-off draw 1 differed from the ramps' by 0.55 to 1.1 ps.
     - serious
     - ``make tone-skew`` records the tone's skew at codes 32 and 32 over twenty draws at typical, from the image bench's first whole-circuit fit. The level-dependent part was looked for before the redesign: at a tenth of full scale four draws gave the tone's skew within 0.3 ps of full scale, so the part that the ramps miss is a memory of earlier samples, not a level dependence (doc/failures.rst, The tone's skew over its budget).
     - ``make tone-skew``: 0.90 ps before the redesign, 0.73 ps on the second attempt and 0.95 ps on the final clock path (doc/failures.rst)
   * - C1
     - Node capacitance alone could not bring the jitter under 60 fs at slow_hot: the plan kept the 16 um / 0.2 um input device, so the edge current could not rise with the charge, and 150 to 190 fF gave about 69 fs there.
     - serious
     - The input device, the tails and the node's charge were scaled together (input 58 um, tails 116 um and 144 um, 65 fF of cap_cmim on top of the driver's gates and the wiring).
     - ``jitter_slow_hot`` row (43.3 fs, CI at c3fa813)
   * - C2
     - A release of the boost capacitor's bottom plate triggered from the falling switch gate could start before the switch is off at low inputs, and pull on the input through XMI.
     - serious
     - Not taken: the bottom-plate release keeps its RC. A scratch DC deck at 0.175 and 0.425 V found that at fast devices and 0.425 V the pull-down already passes 1 to 1.5 uA as the switch turns off, 0.6 to 0.8 fC, as in the first drawn switch.
     - listed in signoff/pending (``release_early``); doc/failures.rst, Bootstrap switch devices over their rating
   * - C3
     - A sweep bench that drives vctrl from an ideal source hides the starved edge's kick on vctrl, which moves the delay by 39 to 116 fs.
     - serious
     - The sweep keeps a copy of DAC B's 1.54 pF decoupling capacitor on vctrl_b with each level from DAC B's own operating point, and channel A's vctrl comes through about the tree's output resistance with a copy of its capacitor.
     - ``vdl`` and ``vdl_model`` benches; ``model_delay`` row
   * - C4
     - The starved node carries about 243 fF, not 190 fF, once the buffer's gates and the wiring count, so tails sized for 190 fF raise the largest step at slow_hot to about 223 fs.
     - minor
     - The tails were sized from the extracted core's runs, not from a node estimate.
     - ``vdl_step_max`` row at every corner (at most 157.6 fs at the corners, CI at c3fa813; 194.0 fs at slow_hot, ``signoff sim``)
   * - C5
     - The second buffer stage's 8 um / 0.2 um NMOS dominated the buffer's mismatch.
     - minor
     - Every device that switches the sampling edge has at least 3.2 square um: XMQP 8, XMRN 3.2, XMPA 9.6 square um.
     - ``make tone-skew`` (README.md)
   * - D1
     - Over codes 0 to 63 the delay at the delay cell's output moves by only 1.66 to 2.98 ps; the range shows only at the switch gate, through the driver's slew gain, and then with 3% of margin at fast_cold.
     - serious
     - The sweep times channel B from its held samples, so the range is the whole clock path's, and the trimmed device was widened to 144 um at L 1 um.
     - ``vdl_range_fast_cold`` row (5.55 ps, CI at c3fa813)
   * - D2
     - With trk the NOR of dq and trkb, the order in which the gate charger turns off and the discharge starts was a race, and with the dq-gated PMOS at vdd trk lagged trkb by 2.3 to 8.4 ps.
     - minor
     - The dq-gated PMOS (XMP3B) sits next to trk, so dq turns the charger off one stage before trkb starts the discharge.
     - ``image`` bench, ``device_voltage_max_v`` and the image rows at every corner
   * - D3
     - The non-overlap measured at vdd/2 plus the input can hide about 20 ps of real overlap at fast_hot, because the switch's own threshold is lower.
     - minor
     - Not taken: the measured non-overlap is 321.6 ps or more at every corner and at fast_cold (CI at c3fa813), far above the bias.
     - ``vdl`` bench, ``nonoverlap_min_ps``

Repairs over the acceptance range
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - E1
     - The stages after the starved edge switched large loads from slow edges and held most of the skew sigma, and the tone's skew had a sigma of 0.90 ps over twenty draws against 0.6 ps.
     - serious
     - Sharp stages after the starved edge (transitions of 35 to 60 ps), no fixed non-overlap delay, trk from the NOR of dq and trkb, the starved node's charge on a cap_cmim and the line re-sized at fast_cold. The tone's skew came to 0.73 ps on the second attempt and 0.95 ps on the final clock path (open, with three attempts in doc/failures.rst), and the range covers at least 2.24 ps on each side of code 32, three times 0.73 ps but not three times 0.95 ps (open).
     - ``make tone-skew``; ``vdl`` bench at every corner and at fast_cold
   * - E2
     - The jitter estimate reached 77.2 fs at slow_hot and 60.5 fs at fast_low.
     - serious
     - The redrawn delay cell (C1). The crossings are rows of the project's own.
     - ``jitter``, ``jitter_slow_hot`` and ``jitter_fast_low`` rows (at most 43.3 fs at every corner and crossing, CI at c3fa813)
   * - E3
     - The bootstrap switch put 1.353 V across XMT and XMC at fast_hot, over the 1.32 V that sg13_lv devices take with the supply at 1.26 V.
     - serious
     - XMA precharges the switch gate from vdd as tracking starts, through XMD1 so that it never sees the boosted gate, XMH is shorter and the boost capacitor smaller, and trkb falls more slowly into a wider trk pull-up so that trk dips less below vss. The image bench prints the largest voltage of channel A's positive switch from its run at the loop's code.
     - ``switch_voltage`` row at every corner with both draws (1.201 to 1.294 V, CI at c3fa813; at most 1.318 V at the crossings and passive corners, 60 ns deck)
   * - E4
     - The model's delay missed the transistors' by 37.2 fs at slow_cold, and its fitted threshold showed a curve fit.
     - serious
     - The sweep reads its crossings on a quintic and takes out each level's overshoot, and runs on a 5 ps step. Halving that step moves every delay by 173 to 178 fs at slow_cold, all codes together, so the delays themselves do not stay within 3 fs, but the steps between codes move by at most 3.6 fs and the model's worst code by 0.7 fs. The equation follows the tails' conductances, with the trimmed device's conductance from the EKV charge relation and a real threshold (doc/failures.rst, Model delay at slow_cold).
     - ``model_delay`` row at every corner (3.2, 9.8 and 5.4 fs, CI at c3fa813); ``vdl_model`` at slow_cold on a 2.5 ps step
   * - E5
     - The crossings had not all been run, and slow_hot had not been run at all.
     - minor
     - Each block's shortest bench ran at slow_hot, fast_low and fast_cold, and the function deck at slow_hot (doc/failures.rst, The other crossings).
     - scratch runs with ``signoff sim --at``, recorded in doc/failures.rst
   * - E6
     - ``make layout`` on a fresh clone stopped with "cannot create build/magic.log", because only the Python environment's rule made build/.
     - minor
     - The layout rule makes build/ first.
     - ``make layout`` on a fresh clone

Review of the drawn front end
-----------------------------

The plan that draws the delay DACs, the hold followers with their bias and the clock receivers changed two blocks' structure: the four followers and the bias became one drawn block, hold_stage, with new finger sizes, and the two receivers one block, clock_receivers. It was reviewed from the requirements and the changed plan alone before the blocks were drawn. The review worked three faults as concrete cases.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A device count is no budget of CPU time. Nine hundred sg13_lv devices take 4.6 to 16 s of one core for each simulated nanosecond, so a 276 ns record at three corners, and 64-code sweeps on the whole front end, would take hours.
     - serious
     - The delay rows already run on the sweep deck, one clock period a level without the DACs, and only the image, function, skew and power benches run the whole front end. The extracted front end stays at 994 transistors, and a whole-circuit run was timed with each drawn block before it took its layout key. That timing found the drawn DAC's sub-femtofarad capacitances across its resistor string, which took a run from 2 min 41 s to 4 min 57 s, so the DAC is simulated from its own extraction with a 1 fF threshold (doc/failures.rst, Extracted DAC slowing the whole-circuit runs). CI's time is measured and recorded.
     - 60 ns slices of the function deck at typical; CI at commit e46f6c3, 141.0 minutes and 270.3 core-minutes at two jobs, over budget and open as ci_time in signoff/pending
   * - F2
     - The locked corners pair slow with cold and fast with hot, while a starved delay line is slower hot, so its largest step is at slow devices and 100 C and its smallest range at fast devices and 0 C. A toy cell moved by 16% and 11% there.
     - serious
     - Both crossings were already rows of the project's own: the jitter at slow_hot and fast_low, and the range and steps at fast_cold. The largest step at slow_hot is 194 fs (doc/failures.rst, The other crossings), and headroom stays worst at slow_cold. These rows run in CI on the drawn blocks.
     - ``jitter_slow_hot``, ``jitter_fast_low``, ``vdl_range_fast_cold``, ``vdl_step_min_fast_cold``, ``vdl_step_max_fast_cold`` rows
   * - F3
     - The kit's PMOS model raises a finger's threshold steeply above about 15 um: 600 um at L 0.5 um and 1 mA needs Vsg 0.554 V with 15 um fingers and 0.685 V with 30 um fingers at ss and 0 C. With 30 um source fingers the bias point that sign-off checks lies outside what the model was fitted to, and each follower's current fell to 0.93 mA.
     - medium
     - Every PMOS finger of hold_stage is at most 15 um: the follower keeps 11.25 um fingers, each current source is ten units of four 15 um fingers, the reference diode and its copy use 15 um fingers, and the gate diode is five source units at 0.5 mA with the NMOS mirror at one to five, so the stage stays within the device count. Each follower carries 1.01 mA at typical.
     - ``headroom`` row (0.280 V at typical and 0.169 V at slow_cold, ``signoff sim``), ``follower_gain`` row in signoff/hold_stage.toml
