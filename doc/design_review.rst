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
