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
     - The boost capacitor is at least 9 times the gate and top-plate capacitance, and the follower's input counts in Ron times C.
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
