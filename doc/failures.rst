Design failures
===============

Each entry is a failure met while designing latskew, with its cause and the fix that was taken.

Slow track-start chain
----------------------

The first switch driver used inverters of 1 um and 0.5 um in the non-overlap delay. Every stage of the track-start path took 60 to 100 ps, and a channel's switch closed 328 ps after the other had opened (``vdl`` bench, typical, schematic). The delay inverters were widened to 2 um and 4 um. The non-overlap time still stays far above the 15 ps it needs, because the bootstrap switch itself takes about 130 ps to raise its gate.

Delay-line jitter over 60 fs
----------------------------

With a 4 um fixed NMOS and an 8 um input NMOS, the delay cell's estimate was 79 to 88 fs at typical. The edge current was too small for the capacitance on the cell output. The NMOS path was first widened by half (12 um input, 6 um fixed, 2 um trimmed), which brought the estimate to 46 to 52 fs at typical and 52 to 58 fs at slow_cold (``jitter`` bench, schematic). That left too little margin, so the path was widened once more (16 um input, 8 um fixed, 2.7 um trimmed). The trimmed device went from a quarter to a third of the fixed width to keep the range near 5 ps.

Maximum time step of the long runs
----------------------------------

With the trapezoidal rule, a 256-sample run at a 20 ps maximum step gave SFDR 3.5 dB lower and SNDR 1.3 dB lower than at 5 ps. Gear integration at 20 ps agrees with the trapezoidal rule at 5 ps within 0.3 dB, so every simulation runs with ``method=gear``.

Held sample following the follower's lag
----------------------------------------

With a 400 um wide follower at L of 0.3 um and 1.5 mm wide current-source units at L of 1 um, the held differential sample came out 1.25 times the input (``function`` bench, typical, schematic). The follower's gate capacitance was about four times Cs, and its output, loaded by the current sources' drain capacitance, lagged the input at the sampling instant. Once the switch opened, the gate charge redistributed until the follower settled, which moved the held value by about four times that lag. The follower was reshaped to sixteen 22.5 um devices at L of 0.25 um and the current source to ten units of 60 um at L of 0.5 um, which brought the gain to 0.955.

Bias drift through the record
-----------------------------

The follower bias was filtered by 21 kohm into about 8 pF of current-source gates. When the clocks started, the follower outputs kicked vbp down by 30 mV, and it took several hundred nanoseconds to recover. The follower current drifted through the whole record and put sidebands next to the tone, so SFDR fell to 48.7 dBc at typical. The filter resistor was cut to about 300 ohm, which brought SFDR to 61.7 dBc (``function`` bench, typical, schematic).

Bias still settling inside the record
-------------------------------------

With the 300 ohm filter, vbp still recovered from the clock-start kick with a time constant near 10 ns: 0.684 V at the kick, 0.700 V at 20 ns and 0.7054 V at 48 ns. The kick comes from the holding channel's Cs, which starts from its operating-point value near 0.73 V, so its followers' outputs fall by about 0.45 V when it first tracks and pull vbp down through the gate-drain capacitance of the 40 source units. The first 16 samples of each channel missed a sine fit by 1.1 mV rms, and SNDR read 52.0 dB (``function`` bench, typical, schematic). A 100 uA diode cannot reach the 3.7 ns needed on 8.5 pF, so vbp is now driven by a diode of ten units at 1 mA, fed by a one-to-ten NMOS mirror from a copy of the reference diode. vbp then reads 0.702597 V at 20 ns and 0.702598 V at 59 ns at typical, and 0.590400 V and 0.590393 V at slow_cold, and SNDR reads 57.7 dB (``function`` bench, typical, schematic). Power rose from 7.49 to 7.90 mW. A first NMOS mirror of 10 um / 1 um units ran its diode node at 0.45 V, well below vbp, and copied 13% too much current at fast_hot, so the units were made 8 um / 2 um.

Skew from slow driver stages
----------------------------

With mismatch, the switch gates of the two channels fell 1.4 to 2 ps apart (sigma over four draws at typical), against a budget of 0.6 ps. Runs with the mismatch of one group of devices turned off showed that the switch driver held most of it: the NAND gate and the track-phase inverter each switch a large load from a slow input edge, so 1 to 2% of current mismatch became picoseconds. Three attempts have been recorded:

1. Widening the NAND gate cut the clock-to-gate delay from 265 to 207 ps but left the sigma near 1.5 ps (schematic, four draws at typical).
2. Splitting every device of the sampling edge into 16 separate instances, so that the kit's per-instance L draws average, gave a sigma of 0.54 ps from only four draws (``skew`` bench, typical, schematic). It raised the front end from about 500 to about 800 transistors and every whole-circuit run by 57%, which CI cannot carry, and the added width on the delay cell's output slowed the sampling path from 199 to 228 ps.
3. Drawing the delay cell's tail devices at L 1 um (their L draw a fifth of that at 0.2 um), keeping 8 to 16 instances only on the delay cell's switch, the trkb pull-up and the lower discharge device, and one long-L receiver PMOS brought the clock path to 148 transistors. The sigma is 1.00 ps over ten draws (``make skew-seeds SEEDS="1 2 3 4 5"``, typical, schematic: -0.507, 2.155, -0.001, 1.023, -0.687, 0.491, 0.776, -0.887, 0.886 and 1.596 ps). Runs of one device at a time put about 0.35 ps a channel in the trkb pull-up, driven by the slow starved edge, and 0.24 ps in the lower discharge device's Vth, driven by the slow trkb edge.

Splitting does not reduce the Vth draw, which the area sets. The clock path was later redrawn with sharp stages between the starved edge and the switch gates (see Slow stages after the starved edge and The tone's skew over its budget).

Delay range too small for the skew
-----------------------------------

With a 3.5 um trimmed NMOS the range was 4.5 to 5.2 ps, which corrects only about 2.5 ps either side of code 32. The trimmed NMOS was widened to 12 um. At 8 um the delay saturated at high codes and code 32 sat at 60 to 65% of the range, so the DAC's taps were moved down to run from 0.375 vdd to 0.71 vdd, where the response is steeper. After the clock path was redrawn with long-L tail devices (previous entry), a 26 um / 1 um trimmed device gave 5.99 ps at typical and 5.26 ps at fast_hot, with only 2.50 and 2.18 ps above code 32. Widened to 40 um / 1 um it gives 7.31 ps at typical (2.85 ps above code 32), 6.17 ps at fast_hot (2.44 ps) and 9.25 ps at slow_cold (3.65 ps), with the largest step near 200 fs at slow_cold (``vdl`` bench, codes 0, 32 and 63, schematic, nominal). The delay flattens at high codes, so the side above code 32 still covers less than three sigma of the present skew.

Jitter at slow_cold with a long-L fixed device
----------------------------------------------

With the fixed tail device at 24 um / 1 um the jitter estimate reached 69.5 fs at code 0 at slow_cold (``jitter`` bench, schematic), because its current and so the edge's slew fell. It was widened to 36 um, which gives 51.3 to 56.9 fs; 32 um gave 59.9 fs, too little margin.

Skew bench against the function bench
-------------------------------------

The first skew deck timed both channels on held ramps but disagreed with the function bench's sine fit by 0.77 ps at typical with nominal devices. Channel A's second sampling edge came early, and the held value depended on the input over the whole track phase, by about 7 ps of instant, so a ramp that did not repeat gave the two channels different histories. The deck now applies a ramp that repeats every nanosecond, times each channel on its fifth sample, and reads each held difference as its gate falls through the common mode on a 10 ps step. It reads -0.00054 ps where the function bench reads -0.00048 ps (typical, nominal, schematic).

Offset and gain mismatch from the sub-ADC input
-----------------------------------------------

In mismatch draw 2 the fs/2 tone sat at -44 dBc at every corner, an offset difference of about 2 mV between the channels, and SNDR fell to 42.97 to 43.94 dB against 44 dB (``image`` bench, schematic). Runs with the mismatch of one group of devices at a time put 2.47 mV of offset difference and 0.33% of gain mismatch in the bench's sub-ADC input, a single 54 um PMOS switch at L 0.13 um whose charge injection follows the signal and whose whole L draw falls on one instance. The load now samples on its bottom plate: the node read as the held sample is clamped to vss by four small NMOS instances that open first, the input plate follows the follower through six PMOS instances that open one stage later, and the input plate is reset to a 1.05 V bench reference while hold is low. The load alone then gives 0.20 mV of offset difference and 0.01% of gain mismatch (sigma over 12 seeds, typical, scratch deck of the load with ideal sources). A first version reset the input plate to the reference until the next sample, so the follower was kicked by the reference less the signal. The reset now lets go before the sampling plate is grounded again, so the plate floats back near its last sample. Nominal SNDR at typical rose from 52.0 to 54.2 dB (``function`` bench, schematic, with the bias of the previous entry).

Offset difference from the IP's own devices (open)
--------------------------------------------------

With the new load, draw 2 still puts the fs/2 tone at -50.5 dBc at typical and -50.1 dBc at fast_hot, about 1.05 mV between the channels (whole-circuit deck of the ``image`` bench at codes 32 and 32, seed 2, schematic). Turning off the load's mismatch barely changes it, so it is the IP's. Splitting the sampling switch XMS into eight instances cut its own share only from 0.86 to 0.79 mV a side, because the rest follows its Vth, which only area reduces. The larger share sits in the bootstrap switch's other devices (1.14 mV a side against 0.57 mV for the followers, with ideal clocks, six seeds, as relative shares only). The function row still holds, because the offset difference is below the 2 mV that takes SNDR to 44 dB.

Correction overshoot (open)
---------------------------

The code picked from the sweep deck's delays left a residual skew of up to 0.59 ps, where one code step was about 0.15 ps. The sweep deck timed the positive-side switch gate through 0.3 V plus vdd/2 from a quiet input, while the held samples see the instant where the switch really opens, and the whole-circuit runs carried the bias drift of an earlier entry. The sweep deck now times channel B from a held ramp (see below) and the image command picks the code from it in batches. In the image command at typical with mismatch the residual skew came to -0.31 and 0.18 ps (samples 10001 and 10002, schematic, before the clock path was redrawn). Two whole-circuit runs at codes 32 and 48 (``function`` deck, typical, nominal, schematic, with a 26 um trimmed device) gave skews of -0.00048 and -1.28309 ps, a change of -1.283 ps, where the sweep deck's delay changes by -1.400 ps. The two differ by 0.117 ps, more than the 87 fs of one code step there, so the sweep still does not fully measure what the held samples see; a ramp at the common mode does not weigh the instants of the rest of the swing. The run at code 32 with the maximum time step halved to 10 ps gave 0.000028 ps, within 0.5 fs of the 20 ps run.

Sweep deck read after the follower had moved the sample
-------------------------------------------------------

The first sweep deck that timed channel B from a held ramp read the difference on Cs 200 ps after the sampling edge. By then the follower, still settling from its lag behind the ramp, had pulled the held node by tens of millivolts through its gate-source capacitance, and the value moved by about a millivolt between maximum time steps of 20, 10 and 5 ps. The steps between codes came out from -1.1 to +1.4 ps (``vdl`` bench, typical, schematic, 20 ps step). The difference is now read as B's gate falls through the input's common mode, where the switch is off and the follower has not yet acted, and every sweep run uses a 10 ps maximum step. Codes 12 to 17 and 36 to 44 then step by 155 to 190 fs, and a run at 10 ps agrees with one at 5 ps. A calibration that moved the ramp by 2 ps with ``alter`` drowned in the same millivolt noise, so the held slope is now calibrated by adding 10 mV to the input difference.

Operating point by source stepping
----------------------------------

Skipping gmin stepping (``gminsteps=0``) cut the sweep's operating point from about 550 to 100 iterations, but its result then depended on the code simulated before, and code 31 read 220.84 ps or 220.97 ps by its history (``vdl`` bench, typical, schematic). The floating nodes of the holding channel take whatever value the stepping leaves. The sweep keeps gmin stepping and skips only the direct iteration that never converges here (``noopiter``).

Jitter deck without an operating point at slow_cold
---------------------------------------------------

After the clock path was redrawn, no operating point of the jitter deck converged at slow_cold: gmin stepping, source stepping and the transient operating point all failed, and the DC sweep for the trip point stalled at 0.51 V (``jitter`` bench, schematic). In that deck the holding channel's Cs nodes have no DC path. Sweeping down from the high input instead did not help. A 1 Tohm shunt on every node (``rshunt``) lets every point converge and leaves the figures as they were, 55.58 and 51.19 fs at codes 0 and 32 at slow_cold with it against 55.58 and 51.19 fs from the failed run's fallback.

First drawn core: late and unequal sampling instants
----------------------------------------------------

The first drawn ti_core put every device of a channel in long rows, with all the capacitors in one row below the switches and the tracks 0.5 um apart. Its extracted wiring was 10 to 20 times the estimated wire loads (166 fF on trkba against 8 fF, 128 fF on douta against 4 fF), which made both channels sample about 95 ps later, and channel B sampled 6.58 ps before A at codes 32 and 32 (``skew`` deck, typical, nominal, extracted). The extracted capacitances of the two channels agreed net for net, and the cause of the difference was not isolated. The core was redrawn with each switch's capacitors in the row under it, the devices on the switch gate beside the sampling switch, the tracks 0.8 um apart and nets on both sides of a row on one track where the straps allow. The skew then came to 0.04 ps.

Delay-line jitter over 60 fs on the drawn core
----------------------------------------------

With the arrays drawn as separate devices (16 pull-ups of the switch driver, 8 input devices of the delay cell), each in its own guard ring, the delay cell output carried 80 fF of extracted wiring on top of about 100 fF of gates and drains. The estimate came to 55.4 to 63.3 fs at typical and 60.6 to 69.7 fs at slow_cold (``jitter`` bench, extracted). Each array was redrawn as one device of as many fingers, which the extracted netlist still keeps as separate devices with their own mismatch draws. That cut the wiring to 57 fF and the estimate to 54.9 to 62.6 fs at slow_cold. The fixed tail device was then widened from 36 um to 42 um, which gave 53.0 to 58.9 fs at slow_cold.

Sweep read past the end of its run
----------------------------------

On the extracted core channel B samples about 320 ps after clkn falls at slow_cold, against about 250 ps at typical, and its gate reached the 0.3 V read level only after the 1.6 ns run had ended, so the sweep deck's measure failed (``vdl`` bench, slow_cold, extracted). The ramp now crosses the common mode at 1.51 ns, 0.1 ns later, and the runs go to 1.8 ns.

Code pick off by several steps on the drawn core
------------------------------------------------

On the extracted core the skew deck's ramps through the common mode and the full-scale tone disagree on the skew in sign-off draw 1. At slow_cold the skew deck read -0.02 ps, so the search kept code 32, and the whole-circuit run at code 32 then showed a residual skew of -1.14 ps and an image of -54.87 dBc, over the -55 dBc limit. Draw 1 at typical and fast_hot left -0.56 and -0.55 ps, while draw 2 left 0.08 to -0.15 ps at every corner (``image`` bench, extracted). The tone sweeps the whole input range, where the ramps see only its middle, so the likely cause is a difference between the channels' instants that depends on the input level in that draw; it was not isolated. The image command now moves the code once more from the whole-circuit run's own skew when the residual exceeds one and a half code steps, as a loop on the held samples would, and runs the whole circuit again at the new code.

CI over its core-minutes (open)
-------------------------------

The first cut's CI took 196 core-minutes. The sweep rebuilt the circuit for every code with ``alterparam`` and ``reset``, the image command ran a second whole-circuit run per draw for its skew before correction, and the faults would have rerun 64-code sweeps at every corner. After the sweep moved to ``alter``, the skew before correction to the short skew deck and the faults to the DAC and skew decks, a clean-clone CI still took 153.7 core-minutes, because the redesigned front end has 647 transistors where the first cut had about 490: the split sampling switch, the sub-ADC load's bottom-plate switches and the clock path's split devices. The skew deck's calibration run (its held slopes were within 0.1% of the ramp's) and the DAC deck's direct iterations were then dropped, but the next clean-clone run took 159.8 core-minutes, because its whole-circuit runs came out about 8% slower. A whole-circuit run is about 12 to 13 minutes of one core, and seven of them take half of CI, so the transistor count of every run is what must come down.

The drawn core added transistors again, because its extracted netlist keeps every finger as a device: the front end came to 811 transistors. A sign-off run of the front end alone, with eight jobs at a time on this host's eight cores, took 141.4 core-minutes, and each 256-sample run in it took about 11 minutes against about 6 minutes alone, so most of the excess was the jobs sharing the host's cores. CI now runs two jobs at a time, as on a 2-core machine. A clean-clone CI run then took 66.9 minutes of wall time and 132.4 core-minutes (commit 86b8c7b). It failed only the drawn core's skew row, from the start-up of the third samples. With the decks on their fifth samples, the clean-clone run at commit 5d9152f took 79.3 minutes and 157.6 core-minutes, over the 150 allowed, because the image command ran four second whole-circuit runs.

The model's loop then took CI to 144.7 core-minutes (commit e918891). The redrawn clock path took it over again: the clean-clone run at commit c3fa813 took 97.3 minutes and 187.4 core-minutes. The extracted core went from 326 to 348 transistors with sharper edges, the ``vdl`` sweep moved from a 10 ps to a 5 ps step (about 1.5 times its time), and the fast_cold rows added a fourth ``vdl`` sweep. Other simulations shared the host for most of that run, but a 256-sample run alone on the host afterwards took 13.5 core-minutes, more than the 10.4 minutes of the same run inside CI, so the host's own speed varied and the share of each cause is not known. A second clean-clone run of the same commit with the host otherwise quiet took 105.8 minutes and 203.9 core-minutes. The cuts left are in the benches: channel A's followers and sub-ADC loads in the sweep deck, which only its gate timing needs there (about a sixth of the sweep's transistors), and a shorter fit run in the image bench.

Drawing the other blocks took it further over. The clean-clone run at commit e46f6c3, two jobs at a time with the host otherwise quiet, exited 0 after 141.0 minutes and 270.3 core-minutes. Each image draw took about 28 minutes and each sweep about 12, against about 18 and 9 before, because the hold stage's 346 finger devices replaced 27 schematic instances in every whole-circuit run and sweep, and the drawn DAC would have added as much again had it kept its sub-femtofarad capacitances (Extracted DAC slowing the whole-circuit runs). The hold stage's fingers are already as wide as the kit's model allows. A 64-sample fit run in the image bench would have saved about a tenth of the image's time, but it moved the fitted skew by 0.35 ps against a 256-sample fit of the same run, where 96 samples moved it by 0.03 ps (function deck at typical, every block drawn), so the fit run keeps 96 samples. CI now runs one job a core, at most four, which shortens the whole on a larger host but not on a 2-core machine.

Sweep too slow for two benches
------------------------------

The sweep deck ran each of the 64 codes from its own operating point, about 10 s of one core a code, nearly half of it gmin stepping. The model's bench needs the same sweep at every corner, and the two benches together would have taken about 65 core-minutes of CI. Faster operating points (other gmin factors, source stepping) reached other solutions for channel B's floating held nodes and moved the delays by 12 to 150 fs, and a 20 ps step moved them by 0.3 to 0.5 ps. The sweep now times channel B once every clock period in one transient, with vctrl_b stepped from one of DAC B's tap voltages to the next through 100 ohm and DAC B's own 1.54 pF decoupling capacitor, each tap from DAC B's operating point. That takes about 5 core-minutes a corner. Against the old sweep the delays are 1.48 to 1.55 ps shorter, because every period starts from the last rather than from an operating point, and the change of delay between codes 32 and 48 agrees within 18 fs (typical, extracted).

Steps in the periodic sweep
---------------------------

Three artifacts of the periodic sweep moved single delays by tens of femtoseconds. After a jump of 0.4 V in vctrl, the next period's delay at slow_cold was 220 fs off, so each run now starts its list with a lead-in period at its first level, and the levels run up and down in small steps. A level change with its own corners moved the time steps of every later period, so the levels now change on the clock's own corners. And past 100 ns of a run every delay came out 20 fs shorter at once, with a constant control voltage too, so no run of the sweep reaches 100 ns, and longer lists were split into runs of at most 43 levels. The next entry found the cause of the last one, and the runs are no longer split.

Sweep delays that moved with the time step
------------------------------------------

Halving the sweep's maximum time step from 10 ps to 5 ps moved the delays of the ``vdl_model`` bench's 76 levels by 154 to 259 fs at slow_cold (extracted core, the sweep as it was at commit 818aa57). The change was not the same for every code. It ran in straight pieces with kinks at codes 8, 27 and 40, and the step between two codes changed by up to 5.7 fs. ngspice's ``meas`` reads the held difference on a straight line between the 10 ps samples at the instant that B's gate falls through 0.3 V, while the gate still curves and the held node drifts by about 0.5 mV/ps. Both readings then depend on where the samples fall against the edge, which moves by 9.6 ps over the codes. The 20 fs drop past 100 ns was the same error: a 122 ns run at one control voltage, read as below, stays within 0.01 fs across 100 ns.

Scratch runs of the same deck showed three smaller errors. Each held sample overshoots by part of its step from the sample before, about 1.6% of a step at the input and 3% of a step of the control voltage at slow_cold (below 0.2% at typical and fast_hot), through the follower and the sub-ADC input. The calibration's base period had not settled from the operating point (87 uV), and its offset period carried the same overshoot. vctrl_b still carried about 1% of its step when the starved edge began. Together these made the twelve cell levels, which the ``vdl_model`` bench took upward in 36 mV steps, read 10 to 22 fs shorter than the taps beside them.

The sweep now writes the clock, B's gate and the held difference, and latskew/sweep.py reads each crossing and each held value from a quintic through the six samples around it. On a 2 ps run resampled to 10 ps, a cubic still missed by up to 8 fs and a quintic by 1.9 fs. Each run has three warm-up periods, the base period, two offset periods of which the second is read, two more periods at the calibration level and two lead-in periods at the first level. The first lead-in measures the overshoot on its step of the control voltage, and it is taken out of every level's sample. vctrl_b moves while the ramp returns in the period before, 1.3 ns ahead of the starved edge, and the ``vdl_model`` bench takes the cell levels and the taps in one falling order. A sweep is one run again, of 87 periods for that bench where it was 88 in two runs.

The same halving at slow_cold now moves every delay by 209 to 223 fs. The part common to all codes is 213 fs, the rest changes smoothly by 14 fs from code 0 to code 63, the step between two codes changes by at most 1.0 fs and the range by 13.5 fs of 9.59 ps. The cell levels agree with the taps beside them within 0.1 fs (``vdl_model`` bench, slow_cold, extracted core, and a copy of its deck at 5 ps). So the delays do not stay within 3 fs when the step is halved, only the steps between codes do. The common part is the integration error of the clock path's edges at 10 ps, in which the gate's crossing alone moves by 660 fs. Every figure of the sweep uses the delays as differences between codes, where it cancels, and the model's worst error moved by 0.7 fs. A 5 ps step took 1.3 to 1.7 times the CPU time in two pairs of runs, which CI cannot carry, so the sweep stays at 10 ps. On the redrawn clock path the 10 ps step put glitches of tens of femtoseconds into single steps, and the sweep moved to 5 ps after all (see Sweep's time steps sliding against channel B's edge).

Model delay at slow_cold
------------------------

The model's delay line is the string's taps on a line and a starved edge fitted at twelve control voltages over the taps' span. Its first equation, delay = t_fixed + t_starved / (1 + g ln^2(1 + exp((v - V_T)/s))), met the transistors within 13.0 fs at typical and 7.6 fs at fast_hot but missed by 37.1 fs at slow_cold (``vdl_model`` bench, extracted core), and its fitted threshold came out at -0.04, 0.04 and 0.18 V with s on its 0.5 V bound at fast_hot. Four attempts on the sweep's order and level changes gave 219, 43, 34 and 37.2 fs at slow_cold, and a sixth parameter for the overdrive's exponent 35 fs. Those sweeps still carried the reading error and the overshoot of the previous entry. The attempts since then were run with ``signoff sim`` of the ``vdl_model`` bench on the extracted core:

1. The repaired sweep with the first equation gave 8.9 fs at slow_cold, with the threshold still at 0.18 V. At typical only the sweep of that run finished, and fast_hot was not run.
2. The equation was rewritten from the cell. The fixed and trimmed tail devices degenerate the input device, so the starved part goes as 1 / (G_S + G_W), with G_W = beta 2 n U_T ln(1 + exp((vctrl - V_T) / (2 n U_T))) and U_T = kT/q at the corner's temperature. With t_fixed, t_starved, k = beta / G_S, V_T and n all fitted, it gave 0.6 fs at fast_hot, and scratch fits to the two sweeps of the first attempt left 2.7 fs at slow_cold and 1.7 fs at typical. But n came out at 1.9, 3.3 and 4.9 against a bound of 5, and k at 2.3 to 7.0 per volt, because above the knee the delay cannot tell n from V_T and k.
3. n was then held at 1.3, from an EKV fit of the tail devices' DC conductance (1.27 to 1.44 over the corners), and the other four parameters were fitted. The worst code was 9.2 fs at slow_cold, 7.7 fs at typical and 3.0 fs at fast_hot. V_T came out at 0.371, 0.333 and 0.267 V, within 45 mV of the trimmed device's own threshold in the same equation with 0.1 V on the tail, and k at 1.79, 1.78 and 1.66 per volt, within a factor of 1.7 of the device's beta over G_S.

Those figures are of the earlier cell, whose taps ran from 0.375 vdd to 0.71 vdd and kept the trimmed device above its threshold. The redesigned cell has a 58 um / 0.2 um input device, a 116 um / 1 um fixed tail device, a 144 um / 1 um trimmed one and 65 fF of cap_cmim on the starved node, and the DAC's taps run from 0.18 vdd to 0.48 vdd (0.205 to 0.546 V at slow_cold). The trimmed device then runs from weak inversion at the low codes into strong inversion at the top. With the third attempt's equation the model missed by 85.5 fs at slow_cold on a 10 ps sweep step. On the 5 ps step it missed by 80.7 fs at slow_cold, 26.9 fs at typical and 6.7 fs at fast_hot, and at slow_cold it missed its own twelve levels by 94.9 fs, in a smooth error that swung from +64 to -81 fs over the codes.

Each suspected cause was checked in scratch runs. One deck held channel B's clock path alone (clock receiver, the delay cell with a sense source in each tail branch, switch driver and both switches, schematic, 1 ps step, vctrl from an ideal source), and another the trimmed device alone at DC:

- Tail voltage and the input device in series. With the trimmed device's gate at 0 V and a resistor of 0 to 50 mS beside it, the delay to the switch gate followed a + b / (1 + G / G_S) within 11 fs over its 9.8 ps span, while the tail's voltage at the output's crossing of vdd/2 fell from 0.102 to 0.057 V (slow_cold). G_S came out at 43.6, 45.0 and 39.2 mS at slow_cold, typical and fast_hot. Both effects are therefore taken up by t_fixed, t_starved and G_S.
- Saturation of the trimmed device. At slow_cold, the resistor that gives the same delay as each control voltage matched the device's DC conductance at 12.5 mV within 4% from 0.29 V up, where the device carries enough of the tail's current to be read, and lay well above its current over a drain voltage of 50 to 100 mV. A fit with the EKV current at a fitted tail voltage drove that voltage to zero.
- Knee and slope factor. Below its threshold the device's DC conductance rises by a factor of e every 28.7 mV at slow_cold (n of 1.22), but ln(1 + exp((vctrl - V_T) / (2 n U_T))) rises by e only every 61 mV, so the old G could not level off at the low codes. The EKV conductance from ln^2(1 + exp(u)), whose weak-inversion slope is right, still left 25.8 fs at slow_cold with n at 1.3 and asked for n of 1.12. The charge relation 2 q + ln q = (vctrl - V_T) / (n U_T), with G = 2 n U_T q, fits the device's DC conductance at 2 mV from 0 to 0.65 V within 2.3% at every corner with n held at 1.22, and a free n comes out at 1.217, 1.228 and 1.224.
- Mobility. The ln^2 form fitted the DC conductance only with a negative mobility factor, so the misfit lies in the form of the knee, not in mobility degradation.

The attempts on the redesigned cell:

1. G from ln^2(1 + exp(u)) with n held at 1.3, in scratch fits to the 5 ps sweeps above: 25.8 fs at slow_cold, 5.3 fs at typical and 2.9 fs at fast_hot.
2. G from the charge relation with n held at 1.22, and t_fixed, t_starved, k and V_T fitted (``vdl_model`` bench, extracted core): 9.3 fs at slow_cold, 4.6 fs at typical and 7.7 fs at fast_hot. V_T comes out at 0.316, 0.254 and 0.083 V and k at 2.09, 2.34 and 2.34 per volt, with no parameter on a bound.

At slow_cold and typical V_T lies about 20 mV above the device's DC threshold in the same relation (0.295 and 0.235 V), where the tail's own voltage during the edge puts it. At fast_hot it lies 60 mV below (0.143 V). The whole range is in strong inversion there, and the tail's rise also draws charge through the inverted channel, which the DC conductance leaves out. Mapped to resistors as above, the clock path gives the trimmed device thresholds of 0.305, 0.227 and 0.088 V as the edge sees it, within 27 mV of the fitted ones, and betas over G_S of 1.95, 1.76 and 1.47 per volt. The fitted k lies within a factor of 1.6 of those. Note that with DAC B's 1.54 pF through 100 ohm on the gate instead of an ideal source, the tail's rise lifts vctrl by 3 to 15 mV at slow_cold and 19 to 25 mV at fast_hot by the output's crossing. The model leaves that to the fit.

The equation is refitted at every run. It follows a redrawn cell as long as the starved edge goes as 1 / (G_S + G_W) and the trimmed device's conductance follows the charge relation with n near 1.22. On the final line, with the DAC's taps from 0.18 to 0.50 vdd and the final switch driver, the row is met at every corner: 3.2 fs at typical, 9.8 fs at slow_cold and 5.4 fs at fast_hot, with V_T at 0.247, 0.308 and 0.070 V (``vdl_model`` bench, clean-clone CI run at commit c3fa813).

Detector timing at the slow corner
----------------------------------

The first detector formed both products, subtracted them and accumulated the result in one clock. Through the stock flow at 125 MHz its setup slack at the slow corner was -0.28 ns, with the input ports given a fifth of the period. With one multiplier for odd times the difference of the even samples it was -0.75 ns. The samples and the product now have registers of their own, so the multiplier and the accumulator each have a clock, and the code still steps every 4096 clocks.

Detector cases that the loop misses
-----------------------------------

The model's loop does not hold every code within two of the zero-skew code, because each decision carries about 300 fs of noise and a step is about 115 fs at typical, so the code wanders by up to three codes in the bench's 40 updates, and within a band of 8 to 10 codes over the last 256 of 512 updates in doc/model_records.txt. Without noise the coherent tone's quantization leaves dead bands of several codes where the sum is exactly zero. With the earlier delay line's model the code averaged 1.2 to 1.5 codes below the zero-skew code over its last 16 updates for channel B late by 1 and 1.5 ps. With the redesigned line's typical fit as the model's defaults, taken while its taps still ran from 0.18 to 0.48 vdd, those means lie within 0.05 codes and the two cases pass (``detector`` bench, also in the CI run at commit c3fa813). The other cases stay in tests/cases/detector.txt as listed misses with their reasons. The sub-ADC model first spanned exactly the held full scale, so the positive peak clipped at code 127 and the loop sat a further code low. It now spans 5% more.

Jitter at a crossed corner
--------------------------

Each block's shortest bench was run once outside CI at three crossings of the specification's ranges: fast devices and bcs passives at 1.14 V and 100 C, slow devices with bcs passives at 1.14 V and 0 C, and fast devices with wcs passives at 1.26 V and 100 C (``headroom``, ``dac``, ``skew``, ``jitter``, ``power`` and ``vdl`` benches, extracted core, a scratch configuration with those corners beside the locked three). Every block worked at each of them, and every row held except the delay-line jitter at the first, where code 0 reached 60.5 fs against 60 fs. The low supply with fast devices slows the starved edge there while the noise stays as at fast_hot. A later run at slow devices with wcs passives at 1.14 V and 100 C, the slow_hot crossing, gave 69.6 to 77.2 fs. Both are mended by the redrawn delay cell, with a 58 um input device, tails of 116 um and 144 um at L 1 um and 65 fF of cap_cmim on the starved node (see Slow stages after the starved edge): the estimate is now 43.3 fs at slow_hot and 34.2 fs at fast_low, and both crossings are rows of signoff/latskew.toml (see The other crossings).

Slow stages after the starved edge
----------------------------------

The first edge buffer between the starved node and the switch driver was an inverter with a 16 um / 0.2 um PMOS and an 8 um / 0.4 um NMOS, followed by an inverter that drove the old driver. It made the skew worse: a full-scale tone's skew at codes 32 and 32 had a sigma of 1.07 ps over twenty draws (``make tone-skew``, typical, extracted core). A Monte Carlo of the clock path alone (scratch deck, both switch gates timed through 0.9 V, twenty draws, one group of devices with mismatch at a time) put 0.41 ps in the buffer's first inverter, 0.35 ps in its second and 0.58 ps in the rest of the driver. Every stage after the starved edge switched a large load from a slow edge: the buffer's output rose in 72 ps, trkb in 107 ps and the receiver's output in 109 ps, so a 1% current draw in any of them moved the instant by tenths of a picosecond. An sg13_lv PMOS at L 0.2 um gives about a quarter of an NMOS's current per um (102 against 384 uA/um at 1.2 V), so each rising edge needs about four times the width. The sampling edge's stages were resized for transitions of 35 to 60 ps, the driver's fixed non-overlap delay was dropped, and trk became the NOR of dq and trkb, so the gate charger is off before the discharge starts. The same Monte Carlo then gave 0.48 ps against 0.94 ps for the previous design.

Delay range spread over the corners
-----------------------------------

With the DAC's taps from 0.375 vdd to 0.71 vdd the trimmed device conducted at every code, and the delay flattened at high codes as 1 / (G_S + G_W) compresses. Code 32 then sat at 64% of the range from code 0, and the range at slow devices, 1.14 V and 100 C was 2.4 to 2.8 times that at fast devices, 1.26 V and 0 C (scratch deck of the extracted core with ideal control voltages). Covering three sigma above code 32 at the fast crossing would have taken the largest step at the slow one past 250 fs. The cap_cmim on the starved node adds to the spread, because it is 10% lower with bcs passives and 10% higher with wcs passives. The taps were moved down to 0.18 vdd to 0.50 vdd, where the trimmed device runs from weak inversion into strong inversion: the exponential start offsets the compression, the split about code 32 comes near the middle, and the range ratio fell to about 2. The tree passes every tap through NMOS devices, because no tap now lies above 0.63 V.

Sweep's time steps sliding against channel B's edge
---------------------------------------------------

On the redrawn clock path the ``vdl`` bench gave a negative step of -13.9 fs at fast devices, 1.26 V and 0 C, with single steps 30 to 70 fs off their neighbours at five codes, the same codes in two runs (10 ps maximum step, extracted core). The simulator's own steps near B's edge slid by 15 to 30 fs a period and jumped by 0.15 to 1 ps at those levels, and with the sharper stages after the starved edge the solution moved by up to 80 fs with them. Forced breakpoints every 5 ps around the edge fixed the grid but reset the integration order at each one, which scattered the steps by 15 fs. reltol of 1e-4 and trtol of 1 left steps of 37.9 and 13.5 fs at the glitches. A 5 ps maximum step gives steps from 57.8 to 109.2 fs that fall smoothly with code, for 1.5 times the CPU time. The ``vdl`` and ``vdl_model`` benches run the sweep on 5 ps. The ``image`` bench keeps 10 ps for its twelve-level fit of the model's delay line, which a few tens of femtoseconds at single levels hardly move. Halving the 5 ps step once more, to 2.5 ps, moves every delay by 172.7 to 178.1 fs at slow_cold, the steps between codes by at most 3.6 fs, the range by 3.8 fs and the model's worst code from 9.84 to 10.52 fs (``vdl_model`` bench, slow_cold, extracted core, a copy at 2.5 ps against the CI run at commit c3fa813). The part common to all codes is again the integration error of the clock path's edges, so the delays themselves do not stay within 3 fs when the step is halved, while every figure that the sweep gives, a difference between codes, does within 4 fs.

The tone's skew over its budget (open)
--------------------------------------

The skew that the loop must remove is the one that a full-scale tone sees at codes 32 and 32. On the earlier clock path it had a sigma of 0.90 ps over twenty draws (``make tone-skew``, typical, extracted core, mean 0.15 ps), against 0.96 ps from held ramps through the common mode in the same draws (``make skew-seeds``). The two agree with a correlation of 0.94, and their difference has a sigma of 0.33 ps. Three attempts on the clock path are recorded, each over twenty draws at typical on the extracted core:

1. The first edge buffer (see Slow stages after the starved edge): 1.07 ps.
2. Sharp stages after the starved edge, trk from the NOR of dq and trkb, no fixed non-overlap delay: 0.73 ps, mean 0.34 ps. The ramps of the same draws gave 0.64 ps, with a correlation of only 0.69 to the tone and a difference of 0.55 ps sigma.
3. A faster track start (the delay cell's pull-up, the buffer's track-start devices, trkb's pull-down and trk's PMOS pair widened), which lengthened the track phase from 580 to 711 ps: 0.93 ps, mean 0.12 ps. Its extracted netlist orders the devices differently, so its draws are other draws and are uncorrelated with the second attempt's. Within the 16% that twenty draws allow, the two are the same sigma.

The second attempt is kept, with the third's faster track start left out because it cost 24 more transistors. The final clock path is the second attempt's with the track-start changes of Precharge device across the boosted gate (trkb's pull-down halved, trk's PMOS pair widened, XMA moved to the discharge stack's middle node), which leave the sampling edge's devices as they were but reorder the extracted netlist. Over twenty draws it gives 0.95 ps, mean 0.01 ps (``make tone-skew``, typical, extracted core, commit c3fa813). Twenty draws put the true sigma between 0.79 and 1.37 times its estimate at 90% confidence (chi-square, 19 degrees of freedom), so 0.73 and 0.95 ps may be the same sigma, and the figure that stands is the final path's 0.95 ps. The clock path's own share fell from 0.94 to 0.48 ps, but the tone's skew stays near 0.8 ps. The part that only the tone sees does not depend on the level: at a tenth of full scale four draws gave the same skew as at full scale within 0.3 ps, where the ramps differed by up to 1.6 ps. A ramp that repeats every nanosecond gives every sample the same history, so any memory of earlier samples adds a constant to each channel, which the deck's rising and falling runs cancel. A tone's samples carry that memory into their phase. The follower and the sub-ADC input settle with time constants of 150 to 250 ps after each reconnection, so the remaining mismatch lies most likely in how much of the last sample each channel keeps, which no clock-path change reaches. This was not proven by group runs on the whole circuit. The budget stays open in signoff/pending. The delay line's range was sized for three times 0.73 ps on each side of code 32, and covers 2.24 ps above it at fast_cold, less than three times 0.95 ps, so skew_cover stays open too.

Layout of a two-finger trkb pull-down
-------------------------------------

With the driver's trkb pull-down drawn as two fingers of 6 um, the channel router of layout/ti_core.tcl left five gates on trkb in each channel's switch rows unconnected, and the LVS match failed with 12 extra nets. Four fingers of 3 um route cleanly, so the device keeps four.

Bootstrap switch devices over their rating as tracking starts
-------------------------------------------------------------

The sg13_lv devices are rated for 1.2 V, and with the supply at up to 1.26 V no device of the bootstrap switch may see more than 1.32 V between any two of its gate, source and drain. The image bench holds channel A's positive switch to that as the row switch_voltage (latskew/stress.py). The first drawn switch put 1.353 V across XMT and XMC at fast_hot and 1.390 V across XMN at ss, 1.26 V, 0 C with bcs passives.

Every worst case came as tracking starts, not at the sampling edge. The fall of trkb leaves the switch gate 40 to 55 mV below vss through the discharge devices. While it sits there, trk rises, the channel charge that XMH lets go and the wiring from trk lift pgate up to 50 mV above vdd, and XMN dumps pgate's charge into the floating bottom plate, which kicks the top plate up to 65 mV above vdd. Once XMT turns on, the gate draws its charge through the boost capacitor from that floating bottom plate, which dipped up to 155 mV below vss at slow devices before XMI took it over. At the sampling edge the top plate followed the falling gate down through XMT and XMC, so no device saw more than 1.273 V there.

XMA, an 8 um NMOS from vdd to the switch gate with its gate on trk, now starts the gate up as trk rises, before XMT turns on. The gate has then left vss by the time pgate and the top plate peak, and the bottom plate no longer dips. XMH was redrawn at 4 um and 0.13 um, the strength of the old 6 um at 0.2 um with less than half the gate area, which takes about 20 mV off the overshoot of pgate. The charge that XMA brings from vdd raised the tracking gate by 20 mV, and SFDR at typical fell by 1.6 dB, so the boost capacitor was cut from 24 um to 22 um square (0.87 to 0.73 pF), which brings the gate back to its old level. A 21 um capacitor lost 0.7 dB of SNDR at typical against 22 um, and a 6 um XMA left 1.321 V across XMT at ss, 1.26 V, 0 C with bcs passives. One device, XMA, was added to each switch, and with XMH's extra fingers the extracted core grew from 326 to 342 transistors.

The bottom-plate release was left as it was. Releasing it earlier, from a shorter RC or from an inverter on the falling gate, would start the pull-down while the switch still conducts and pull on the input through XMI. The largest device voltage before and after, from the function deck cut to 60 ns on a 10 ps step, nominal devices, codes 32 and 32, first 20 ns discarded, on the core extracted at commit 772fec0 (before) and with this change (after):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - typical
     - 1.306 V, XMC gate to drain
     - 1.249 V, XMT gate to drain
   * - slow_cold
     - 1.285 V, XMN gate to source
     - 1.200 V, XMA gate to drain
   * - slow_cold at 100 C
     - 1.243 V, XMN gate to source
     - 1.187 V, XMT gate to drain
   * - fast_hot
     - 1.353 V, XMC gate to drain
     - 1.297 V, XMT gate to drain
   * - fast_hot at 1.14 V
     - 1.225 V, XMC gate to drain
     - 1.176 V, XMT gate to drain
   * - fast_hot at 0 C
     - 1.367 V, XMC gate to drain
     - 1.307 V, XMT gate to drain
   * - ss, 1.14 V, 0 C, bcs passives
     - 1.280 V, XMN gate to source
     - 1.200 V, XMA gate to drain
   * - ss, 1.26 V, 0 C, bcs passives
     - 1.390 V, XMN gate to source
     - 1.318 V, XMT gate to drain
   * - ff, 1.14 V, 100 C, wcs passives
     - 1.226 V, XMC gate to drain
     - 1.176 V, XMT gate to drain
   * - ff, 1.26 V, 100 C, wcs passives
     - 1.353 V, XMC gate to drain
     - 1.297 V, XMT gate to drain

Over the whole 256-sample ``function`` run the largest voltage went from 1.310 to 1.252 V at typical and from 1.246 to 1.191 V at slow_cold with 100 C. The same runs gave these figures (``function`` bench, nominal devices, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db
     - sfdr_a_dbc
     - sfdr_b_dbc
   * - typical, before
     - 67.33
     - 67.35
     - 67.35
   * - typical, after
     - 66.84
     - 66.89
     - 66.89
   * - slow_cold at 100 C, before
     - 56.03
     - 56.07
     - 56.07
   * - slow_cold at 100 C, after
     - 56.97
     - 57.32
     - 57.32

The release was checked with a scratch copy of the function deck with a DC input at 0.175 and 0.425 V, 7 ns on a 2 ps step, reading the sampling switch's conductance and the pull-down's current from the extracted devices. At slow devices with bcs passives (the earliest release) the pull-down reached 10 uA 78 to 114 ps after the switch fell below 0.1 mS. At fast devices with wcs passives (the latest release) and at fast_hot the same held at 0.175 V, 32 to 46 ps after. At 0.425 V with fast devices, XMB1 and XMB2 pass more than 10 uA from the rise of trkb, because XMB1's gate sits at vin while the switch tracks. About 1 to 1.5 uA still flows as the switch falls below 0.1 mS, and 0.6 to 0.8 fC has flowed by then. The first drawn switch did the same (0.74 and 0.92 fC at fast_hot and at ff, 1.14 V, 100 C, wcs passives), so this is not from the change. It is listed in signoff/pending. Feeding the release RC from a node that sits at vss while the switch tracks would remove it.

Precharge device across the boosted gate
----------------------------------------

With the redrawn switch driver, trk falls one stage before trkb rises, so for 60 to 80 ps at each sampling edge the switch gate is still boosted while trk is already low. XMA, the precharge device with its gate on trk and its source on the switch gate, then held the boosted gate across its gate and source: 1.334 V at typical in both sign-off draws, 1.307 V at slow_cold (``image`` bench, ``device_voltage_max_v``, extracted core, the sign-off run of the redrawn clock path). XMA's source moved to the middle node of the discharge stack, between XMD1 and XMD2. XMD1 keeps its gate at vdd, so it passes XMA's precharge to the gate at the track start and stands between XMA and the boosted gate at the sampling edge, and XMA now sees at most about 0.8 V there. No device was added.

The next largest voltage then came at the track start: as trkb fell, the NOR's gates pulled trk 80 mV below vss at typical while both its pull-downs turned off and before its PMOS pair pulled it up, and XMA, XMH and XMN saw vdd plus that dip between gate and drain, up to 1.355 V at ss, 1.26 V, 0 C with bcs passives (function deck cut to 60 ns on a 10 ps step, nominal devices, extracted core, scratch configuration with that corner). A wider trk pull-down (6 um) made it worse and a narrower PMOS pair (12 um) much worse (1.367 V at fast devices, 1.26 V, 0 C). Halving trkb's pull-down to 6 um, so that trkb falls more slowly, and widening the PMOS pair to 32 um brought the largest voltage to 1.302 V at fast_hot with temp 0 and 1.318 V at ss, 1.26 V, 0 C with bcs passives (same deck), where the pull-down alone gave 1.314 V and 1.332 V. The same change took the ``function`` bench's SNDR at typical from 73.5 to 65.6 dB and its SFDR from 74.0 to 72.4 dBc, with each channel's sine-fit residual rising from 0.03 to 0.07 to 0.08 mV rms (nominal devices, extracted core, sign-off run before and CI run at commit c3fa813). The precharge through XMD1 is weaker and leaves the gate's starting level to the track phase; the cause of the added residual was not isolated, and the rows keep 21 dB of margin. The largest device voltages over the crossings and passive corners are in doc/datasheet.rst, Device voltages.

The other crossings
-------------------

The specification's ranges allow three crossings of the locked corners that the blocks had not all met: slow devices with wcs passives at 1.14 V and 100 C (slow_hot, slow_cold with temp 100), fast devices with bcs passives at 1.14 V and 100 C (fast_low, fast_hot with vdd 1.14), and fast devices with bcs passives at 1.26 V and 0 C (fast_cold, fast_hot with temp 0). Each block's shortest bench ran once at each of them on the final clock path, with ``signoff sim signoff/latskew.toml BENCH --corner CORNER --at ...``, nominal devices, extracted core, outside CI:

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - slow_hot
     - fast_low
     - fast_cold
   * - ``headroom``, vds_min_v (at least 0.15 V)
     - 0.215
     - 0.309
     - 0.374
   * - ``dac``, step_min_mv (at least 3 mV)
     - 5.717
     - 5.827
     - 6.522
   * - ``skew``, skew_ps at codes 32 and 32 (within 0.5 ps)
     - -0.005
     - 0.008
     - 0.003
   * - ``jitter``, jitter_fs over codes 0, 32 and 63 (at most 60 fs, 50 fs aimed)
     - 39.0 to 43.3
     - 31.1 to 34.2
     - 22.6 to 24.8
   * - ``power``, power_mw (12 mW, stated at typical)
     - 9.20
     - 9.81
     - 11.49
   * - ``vdl``, range_ps (at least 4 ps), below and above code 32
     - 10.62 (5.75, 4.87)
     - 6.89 (4.09, 2.81)
     - 5.55 (3.32, 2.24)
   * - ``vdl``, step_min_fs and step_max_fs (above 0, at most 300 fs, 200 fs aimed)
     - 132.2, 194.0
     - 75.4, 142.0
     - 55.9, 112.6
   * - ``vdl``, nonoverlap_min_ps, track_a_min_ps
     - 606.8, 348.0
     - 423.5, 546.7
     - 321.6, 659.4

Every block works at the three crossings and every row holds. The slow_hot jitter and the fast_low jitter were rows that failed on the earlier delay line (see Jitter at a crossed corner), and the range at fast_cold was the tightest side of the line. All three stay rows of the project's own in signoff/latskew.toml, so CI runs them. At slow_hot a channel tracks only 348 ps of its 1 ns, the shortest of any corner, because the slow track-start edges and the long starved delay both eat into the phase. The ``function`` deck at slow_hot, nominal devices at codes 32 and 32, gave an SNDR of 58.4 dB and an SFDR of 58.6 dBc in each channel, against 44 dB and 50 dBc (56.0 dB and 56.1 dBc on the front end before the clock path was redrawn).

The bootstrap switch's largest device voltage over the same crossings and the passive corners beside them (function deck cut to 60 ns on a 10 ps step, nominal devices, extracted core, a scratch configuration with the extra corners) is in Precharge device across the boosted gate.

Follower fingers past the model's width range
---------------------------------------------

To keep the extracted front end under 1,000 transistors, the followers and their current sources were first given fewer, wider fingers. With 22.5 um follower fingers Vsg at 1 mA rose by 75 mV and the current source's headroom at the positive full-scale peak fell from 0.286 to 0.207 V (``headroom`` bench, typical, schematic). Source fingers of 60 um and 30 um cut each follower's current to 0.93 and 0.96 mA. The kit's PMOS model raises a finger's threshold steeply above about 15 um, which is outside the range it was fitted to, so sign-off would have checked a bias point that the silicon does not have. Every PMOS finger of the stage is now at most 15 um. The followers keep 11.25 um fingers (eight units of four), each current source is ten units of four 15 um fingers, and the gate diode is five such units at 0.5 mA behind a one-to-five NMOS mirror, which keeps the stage at 328 transistors and saves 0.6 mW. The headroom is 0.280 V at typical and 0.169 V at slow_cold, and each follower carries 1.01 mA at typical (``headroom`` bench, schematic and drawn stage alike).

Output capacitance of the first drawn hold stage
------------------------------------------------

The first drawn hold_stage placed its units in two long rows, with the four outputs on Metal3 bands along the whole length of both. Each output carried 437 to 451 fF of extracted wiring against the 60 fF estimated for the schematic, and neighbouring bands coupled by 48 fF, outan to outbp across the channels too (``signoff extract``, schematic with 30 um source fingers). The stage was redrawn as two columns of four rows, each row carrying only its own channel's two outputs between supply bands, with vss between the two channels' output joiners. Each output now carries 316 to 319 fF, a channel's two sides couple by 12.4 fF and the channels by 1.1 to 1.3 fF. Most of the rest lies between the source and drain stripes and the supply stripes beside them. The n-well under each follower, which the schematic's estimate counted, is in neither netlist, because Magic's extraction rules for the kit give no well capacitance.

Skew from the hold stage's inputs
---------------------------------

With every block drawn, the skew deck at codes 32 and 32 read 0.350 ps at typical with nominal devices, where the front end with schematic blocks read 0.008 ps (``skew`` bench, typical). The follower inputs hang on the sampling capacitors, and channel A's inputs carried 63.0 and 63.7 fF of wiring against 60.8 and 60.9 fF for channel B's, mostly as more capacitance to vss (18.3 and 18.6 fF against 16.1 and 17.2 fF), because channel A's follower rows were the outer rows of the column. A difference of 2.5 fF on about 215 fF slows one channel's tracking by about 1%, or 0.3 ps of its time constant. The full-scale tone of the ``function`` deck saw 0.976 ps of skew and 0.066% of gain mismatch at typical with nominal devices, where the front end with schematic blocks had shown 0.006 ps and 0.0003%. Each follower row's inputs now run on tracks above and below it between vss shields from Metal1 to Metal4, and the input spines lie between vss spines with channel B's on the outer places, so the four inputs carry 63.85 to 63.94 fF, every pair within 0.1 fF. The skew deck then read -0.032 ps at typical (``skew`` bench, nominal, every block drawn).

Extracted DAC slowing the whole-circuit runs
--------------------------------------------

With the drawn DAC and receivers from sign-off's own extraction, the ``function`` deck at typical took 18.3 minutes of one core, against 11.0 minutes with both as schematics. Runs of the deck cut to 60 ns, each with one change to the netlist, found where the time went:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Time of one core
   * - DAC and receivers drawn
     - 4 min 57 s
   * - DAC as schematic
     - 2 min 41 s
   * - receivers as schematic
     - 4 min 47 s
   * - DAC without its 1,103 capacitances under 1 fF
     - 2 min 48 s
   * - DAC without the 196 of those between the string's own nodes
     - 2 min 49 s
   * - DAC without the 427 of those on the code lines
     - 4 min 44 s

The cost lies in capacitances of a few tenths of a femtofarad across the string's 109 ohm units and onto its resistor bodies, which the extraction leaves as floating nodes. Their time constants are femtoseconds, and they move no node by a measurable amount. The DAC is now simulated from its own extraction, layout/extract.tcl, which is Magic's with a 1 fF threshold and which signoff matches to the schematic. It holds 466 fF of the 763 fF that the full extraction finds. The bodies of the two padding resistors come out as nodes that no device touches, which ngspice cannot solve at DC, so their 8.8 and 3.3 fF to vss are left out. Magic gives each shared diffusion's area to one transistor of the tree and none to the others, and the kit's model then estimates areas for those from their width, which adds a few tenths of a femtofarad to tree nodes that carry no signal. The DAC is static, so no row sees either.

Traps of the kit's generators in the drawn blocks
-------------------------------------------------

The generator's guard rings crowd the pads of the DAC's 0.15 um and 0.3 um code inverters and break M1.b, M2.b and the minimum areas, and a guarded device drawn with ``botc 0`` breaks pSD.i and pSD.j. The inverters are drawn without rings in one n-well band with its own ntaps, beside the tree's rings. In the hold stage, a Via2 on a stripe that reaches past the stripe's end under a Metal3 band also puts down Metal2 there, which shorted nd to vss in the NMOS mirror, so every via stays on its stripe. The same script first halved a finger width in Tcl's integer arithmetic, which put the gate-pad fill on the 15 um stripes and shorted every terminal.
