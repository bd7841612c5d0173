# latskew

latskew is the two-way time-interleaved sampling front end of a 1 GS/s, 8-bit ADC on IHP SG13G2, built from sg13_lv devices at 1.2 V. Two identical channels sample a differential input on opposite phases of a differential 500 MHz clock. Channel A takes the even samples when clkp falls and channel B the odd samples 1 ns later, when clkn falls. Timing skew between the channels is removed in the background by stepping a variable delay line in channel B's clock path, while channel A's delay line stays at code 32.

Each channel has a bootstrapped NMOS sampling switch onto 150 fF of cap_cmim per side, a PMOS source-follower hold buffer biased near 1 mA per side, and a clock path through a current-starved delay cell. The delay cell's pull-down is a strong fixed NMOS in parallel with a weaker one whose gate is set by a 6-bit rppd resistor-string DAC.

```
clkp -> clock_buffer A -> delay_cell A -> switch_driver A --+-- hold_a
                               ^ vctrl_a (delay_dac A, code tied to 32)
inp, inn -+-> bootstrap_switch A+/- -> Cs A+/- -> hold_follower A+/- -> outa+/- -> sub-ADC A input
          +-> bootstrap_switch B+/- -> Cs B+/- -> hold_follower B+/- -> outb+/- -> sub-ADC B input
clkn -> clock_buffer B -> delay_cell B -> switch_driver B --+-- hold_b
                               ^ vctrl_b (delay_dac B) <- code[5:0]
iref -> bias -> vbp (four follower current sources)
```

## Results

The three locked corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, wcs passives, 1.14 V, 0 C) and fast_hot (ff, bcs passives, 1.26 V, 100 C). The specification holds from 1.14 to 1.26 V and 0 to 100 C, so the table also gives the three crossings of them that are hardest for the delay line: slow_hot (slow_cold at 100 C), fast_low (fast_hot at 1.14 V) and fast_cold (fast_hot at 0 C).

Each figure names its run:
- **CI**: the clean-clone CI run at commit e46f6c3 (`bash .ci/run` with an empty HOME): `signoff run` on signoff/latskew.toml and on each drawn block's configuration, with mismatch seeds 1 and 2 on the rows that carry two draws. The jitter at slow_hot and fast_low and the delay line's rows at fast_cold are rows of the project's own in signoff/latskew.toml, so they come from this run too.
- **sim**: `signoff sim signoff/latskew.toml BENCH --corner CORNER --at ...` at commit c3fa813, before the other blocks were drawn, nominal devices, run once outside CI (doc/failures.rst, The other crossings).
- **60 ns**: the function deck cut to 60 ns on a 10 ps step, nominal devices, in a scratch configuration with the extra corners, at commit c3fa813, outside CI (doc/failures.rst, Precharge device across the boosted gate).

In every CI transistor run each block is the netlist extracted from its drawing (capacitance only, the delay DAC's with capacitances under 1 fF left out), and only the wires between blocks are estimated. The figures of the sim and 60 ns runs come from the front end before its other blocks were drawn, with only ti_core extracted, and say so. The model's figures come from the real-number model in Icarus, and the detector's from its RTL. "-" means that the specification states the row at fewer corners, and "not run" that no run was made there.

| Row | Limit | typical | slow_cold | fast_hot | slow_hot | fast_low | fast_cold | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| Image after correction, two draws (dBc) | at most -55 | -64.0, -65.5 | -64.9, -59.8 | -62.1, -66.9 | not run | not run | not run | CI | met |
| SFDR, channel A, two draws (dBc) | at least 50 | 60.5, 62.9 | 54.0, 53.9 | 62.6, 63.7 | not run | not run | not run | CI | met |
| SFDR, channel B, two draws (dBc) | at least 50 | 59.5, 72.3 | 54.2, 54.4 | 59.6, 63.6 | not run | not run | not run | CI | met |
| SNDR after correction, two draws (dB) | at least 44 | 53.9, 49.8 | 50.7, 51.1 | 54.0, 50.5 | not run | not run | not run | CI | met |
| SNDR, nominal, codes 32 and 32 (dB) | at least 44 | 64.4 | - | - | 58.4 (SFDR 58.6) | not run | not run | CI; sim at slow_hot | met |
| Delay range, codes 0 to 63 (ps) | at least 4 | 7.23 | 7.85 | 6.09 | 10.62 | 6.89 | 5.67 | CI; sim at slow_hot, fast_low | met |
| Range below and above code 32 (ps) | three sigma of the skew | 4.01, 3.22 | 3.30, 4.56 | 3.70, 2.40 | 5.75, 4.87 | 4.09, 2.81 | 3.39, 2.28 | as above | open (skew_cover) |
| Smallest delay step (fs) | above 0 | 83.5 | 17.1 | 63.4 | 132.2 | 75.4 | 57.1 | as above | met |
| Largest delay step (fs) | at most 300 | 138.0 | 163.9 | 136.3 | 194.0 | 142.0 | 115.5 | as above | met |
| Delay-line jitter, worst of codes 0, 32, 63 (fs) | at most 60 | 30.9 | 36.5 | 30.8 | 43.3 | 34.2 | 24.8 | CI; sim at fast_cold | met |
| Power (mW) | at most 12, at typical | 9.71 | - | - | 9.20 | 9.81 | 11.49 | CI; sim at the crossings | met |
| Model delay against transistors, every code (fs) | within 20 | 3.4 | 9.3 | 5.0 | not run | not run | not run | CI, model against extracted blocks | met |
| Detector bench, failed checks | 0 | 0, 5 listed misses | - | - | - | - | - | CI, RTL and model | met |
| Detector reset test, unknown output bits | 0 | 0 | - | - | - | - | - | CI, RTL | met |
| Detector flow: routing violations | 0 | 0 | - | - | - | - | - | CI, stock OpenROAD flow | met |
| Detector flow: setup and hold slack, 5% derate (ns) | at least 0 | slow 1.414, 0.208; fast 5.248, 0.114 | - | - | - | - | - | CI, routed detector | met |
| Largest device voltage of the bootstrap switch (project row, V) | at most 1.32 | 1.246, 1.248 | 1.200, 1.201 | 1.294, 1.294 | 1.186 | 1.174 | 1.302 | CI (two draws); 60 ns at the crossings | met |
| Follower current-source headroom (project row, V) | at least 0.15 | 0.280 | 0.169 | 0.423 | 0.215 | 0.309 | 0.374 | CI; sim, follower alone | met |
| Smallest step of the delay DAC (project row, mV) | at least 3 | 6.12 | 5.78 | 6.44 | 5.72 | 5.83 | 6.52 | CI; sim, DAC alone | met |
| Systematic skew at codes 32 and 32, nominal (project row, ps) | within 0.5 | -0.032 | - | - | -0.005 | 0.008 | 0.003 | CI; sim | met |
| Skew of B at code 63 against A at 32, nominal (project row, ps) | at most -1.5 | -2.96 | - | - | - | - | - | CI | met |
| Drawn blocks: DRC, LVS | zero errors, a match | zero DRC errors in the kit's deck and an LVS match for each of the four blocks | | | | | | CI, layout | met |
| Drawn core: skew at equal vctrl, nominal (ti_core row, ps) | within 0.5 | -0.002 | -0.003 | -0.001 | not run | not run | not run | CI, ti_core alone | met |
| Delay DAC alone: smallest step (delay_dac row, mV) | at least 3 | 6.12 | 5.78 | 6.44 | not run | not run | not run | CI, delay_dac alone | met |
| Hold stage alone: worst follower's gain error over full scale (hold_stage row, %) | at most 5 | 3.13 | 4.04 | 2.72 | not run | not run | not run | CI, hold_stage alone | met |
| Clock receivers alone: receiver B's delay less A's, nominal (clock_receivers row, ps) | within 0.1 | 0.000 | 0.000 | 0.000 | not run | not run | not run | CI, clock_receivers alone | met |
| Image at typical (stretch, dBc) | at most -65 | -64.0, -65.5 | - | - | - | - | - | CI | missed in draw 1 (a stretch row gates nothing) |
| SFDR at typical (stretch, dBc) | at least 56 | 59.5 to 72.3 | - | - | - | - | - | CI | met |

The largest device voltage at ss, bcs passives, 1.26 V, 0 C, a corner of passives against transistors beside the crossings, is 1.318 V (60 ns), and the other passive corners stay within 1.295 V (doc/datasheet.rst, Device voltages).

Before correction the skew between the channels was -2.48 to -0.07 ps over the six sign-off draws (the image bench's 96-sample run at codes 32 and 32). The model's loop, with each draw's fitted parameters and the detector RTL, took channel B's code to 14 to 34 after 128 updates, with a spread of 3 to 5 codes over the last 16. At those codes the whole-circuit runs left -0.30 to 0.45 ps of skew, a gain mismatch of -0.151 to 0.137% and an offset difference of -0.93 to -0.18 mV. The front end's own noise added to the sub-ADC's 0.5 LSB took the model's noise to 0.505 to 0.507 LSB. With nominal devices at codes 32 and 32 the function deck saw 0.008 ps of skew and 0.022% of gain mismatch.

The non-overlap between the channels is 319.9 to 563.1 ps at codes 0 and 63 over the locked corners and fast_cold, measured against the worst terminals, and each channel tracks 397.9 to 661.0 ps of its 1 ns (``vdl`` bench, CI); at slow_hot the track phase is 348 ps (sim). All four planted faults are caught: the DAC tree's bits exchanged, in its schematic and drawing alike, fail the DAC's step row, an extra inverter at the switch driver's input (in the schematic and the drawn core alike) fails the code-63 skew row, the detector's product with its sign swapped fails the detector's bench, and a missing via under the capacitors' bottom-plate pads fails LVS of the drawn core. doc/datasheet.rst gives the figures by corner, with the main curves.

## Using the front end

You need `signoff`, the project's sign-off command, together with ngspice 45, Magic, Icarus Verilog 13, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (/opt/orfs/flow by default), and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in signoff/pending.

Run the main bench, one 256-sample run of the whole front end at typical:

    make function

Run the tests of the measurement code (CI runs the same command first):

    make test

Each command builds its own Python environment in build/venv from requirements.txt the first time, so both work on a fresh clone. `make vdl`, `make vdl_model`, `make dac`, `make skew`, `make jitter`, `make power`, `make headroom` and `make image` run the other benches at typical (`CORNER=slow_cold` picks another corner), `make detector` and `make flow` run the skew detector's bench and its stock OpenROAD flow, `make skew-seeds` records the skew before correction from held ramps over ten seeds (two mismatch draws each) at typical, `make tone-skew` the skew that a full-scale tone sees at codes 32 and 32 over the same draws (the image bench's first whole-circuit fit, benches/tone_skew.py), and `make signoff` runs the whole sign-off.

Records too long for CI come from the model. After a sign-off run, `make records` reruns the model's loop of every image draw for 512 updates, four times as long as in sign-off, and takes a 32768-sample spectrum before and after it (latskew/records.py, written to build/records and doc/model_records.txt). `make datasheet-plots` then draws the datasheet's plots from the same run (latskew/plots.py). doc/datasheet.rst is the user guide of the IP.

### Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.14 to 1.26 V |
| inp, inn | analog in | common mode 0.3 V, 0.5 Vppd full scale |
| clkp, clkn | clock in | 500 MHz, rail to rail, through 50 ohm with 30 ps edges |
| iref | analog in | sink 100 uA from this pin |
| code5 to code0 | digital in | channel B delay code, code5 the MSB |
| outap, outan, outbp, outbn | analog out | follower outputs, about 0.85 V common mode |
| hold_a, hold_b | digital out | high while each channel holds, to clock the sub-ADC inputs |

clkn must be the complement of clkp. A phase error between them adds to the skew between the channels, and the two together must stay within the delay line's range below and above code 32 (Results). A higher code gives a higher vctrl and less delay, so channel B samples earlier. Channel A's code pins are tied to 32 inside latskew.

## Drawn blocks

Every block of latskew is drawn, each by one Magic script in layout/ that places the kit's device generators (`magic::gencell` with sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim) and wires them. `make layout` runs the four scripts, each in a folder of its own, writes build/layout/BLOCK.gds, and adds the EXTBlock marker that Magic leaves out of rppd resistors (layout/extblock.py). `make plot` draws doc/BLOCK.png from each GDS (layout/plot.py).

| Block | Script | Size (um) | Extracted transistors | Configuration and its row |
|---|---|---|---|---|
| ti_core | layout/ti_core.tcl | 167.8 by 160.7 | 348 | signoff/ti_core.toml: skew of the extracted core at equal vctrl (benches/core_skew.sp), within 0.5 ps |
| delay_dac | layout/delay_dac.tcl | 42.6 by 285.5 | 138, with 68 rppd and 4 cap_cmim | signoff/delay_dac.toml: smallest step between neighbouring codes (benches/dac.sp), at least 3 mV |
| hold_stage | layout/hold_stage.tcl | 144.5 by 105.4 | 346, of which 18 are dummies | signoff/hold_stage.toml: each follower's gain error over full scale (benches/hold_gain.sp), at most 5% |
| clock_receivers | layout/clock_receivers.tcl | 32.0 by 17.2 | 24 | signoff/clock_receivers.toml: delay of receiver B less receiver A's (benches/receiver_skew.sp), within 0.1 ps |

Each configuration is of kind analog: zero DRC errors in the kit's KLayout deck, an LVS match, and its row at the three corners on the extracted block. In signoff/latskew.toml every block has its layout key, so every transistor row of the front end runs on the extracted blocks (capacitance only). The extracted front end holds 856 transistors once, and 994 with both delay DACs; the benches' four sub-ADC loads add 84. Only the wires between blocks in circuit/latskew.spice stay estimated.

![ti_core layout](doc/ti_core.png)

Channel A's devices sit in six rows: the delay cell, the switch driver, the positive switch, its boost and sampling capacitors, the negative switch and its capacitors. Every transistor has its own guard ring, substrate contacts around an NMOS and well contacts around a PMOS, so contacts ring every device of the switches. The matched arrays (the delay cell's input device, the driver's sampling-edge pull-up, the sampling switch and the lower discharge device) are each drawn as one device of many fingers, with a one-finger dummy tied to its bulk at each end. The extracted netlist keeps every finger as a device with its own mismatch draw. Under each row runs a channel of Metal4 tracks, one for each net of the row's sources, drains and bulks and of the next row's gates, and Metal3 straps drop from each terminal to its track. A net on both sides of a channel shares one track where the straps allow, and a Metal5 spine beside the axis joins a net's tracks in different channels. Channel B is channel A mirrored about the axis, so the two clock paths have the same devices, orientation and wiring. The input pins sit on the axis halfway between the positive and the negative switch rows, so the input reaches all four switches by equal lengths. The core measures 167.8 um by 160.7 um.

The delay DAC's 64 string units stand in one column of overlapping guard rings, with a shorted dummy unit at each end and the two padding resistors in a column beside it. The tree's six levels stand in six columns beside the taps, each switch of a level centred between the two nodes that it selects from, so the taps reach vctrl in code order by construction. The code inverters sit under the columns without guard rings, because the generator's rings crowd their small pads, and the decoupling capacitor is four 16 um plates above the string. Both channels use the same drawn DAC. It is simulated from its own extraction, layout/extract.tcl, which is Magic's with capacitances under 1 fF left out: sub-femtofarad capacitances across the string's units and onto its resistor bodies nearly doubled the time of every whole-circuit run (doc/failures.rst, Extracted DAC slowing the whole-circuit runs). signoff matches that netlist to the schematic, and it holds 466 fF of the 763 fF that Magic's full extraction finds.

The hold stage holds the four followers and their bias. The follower units form a column of four rows and the current-source units a second column. Each row carries one channel's units, and each channel has two rows of each kind. In a follower row the channel's positive side takes the ends and its negative side the middle, and the channel's other row swaps them. In a source row the two sides alternate and the channel's second row mirrors its first, so linear gradients cancel for all four sides. Four gate-diode units sit in the middle of the source rows, and the fifth with the reference diode, its copy and the NMOS mirror above the columns. Each follower's units share an n-well on its own output. The inputs run on tracks between vss shields, so the four inputs carry equal wiring (63.9 fF each, within 0.1 fF), and each output carries about 319 fF. No PMOS finger is wider than 15 um, the width above which the kit's model raises a finger's threshold steeply.

The two clock receivers are mirror images about an axis, with equal input and output wiring and vdd and vss shared across it. Each receiver's eight PMOS are separate devices in one row that shares a well, with the NMOS below.

signoff/ti_core.toml's planted fault, tests/faults/core_missing_via.patch, leaves out the via under the capacitors' bottom-plate pads and fails LVS. tests/faults/dac_tree_bits_exchanged.patch exchanges code bits 0 and 1 on the tree's first two levels in the DAC's schematic and drawing alike, and fails the front end's DAC step row.

## Skew detector

rtl/skew_detector.sv runs on a 125 MHz clock. On each clock it takes a triplet of signed 8-bit samples: an even sample from channel A, the odd sample from channel B 1 ns after it, and the next even sample. It registers them, forms the odd sample times the next even one minus the first even sample times the odd one as one product, odd times (even_next - even_first), registers that too, and adds it into a signed 29-bit sum, wide enough for 4096 triplets of full-scale samples. Every 4096 clocks it steps the code by one in the sign of the sum, held within 0 to 63, and clears the sum. A positive sum means that channel B samples late, and the higher code makes it earlier. A zero sum leaves the code. Because the samples and the product each have a register, the first sum after reset holds two zero triplets and 4094 others.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 125 MHz clock, rising edge |
| rst_n | in | 1 | asynchronous reset, active low: code to 32, sum, count and registers to zero |
| even_first | in | 8, signed | the even sample of channel A |
| odd | in | 8, signed | the odd sample of channel B after it |
| even_next | in | 8, signed | the next even sample of channel A |
| code | out | 6 | channel B's delay code, to code5 to code0 of latskew |
| sum | out | 29, signed | the running sum, for observation |
| update | out | 1 | high for the clock after each step of the code |

## Real-number model

model/ holds one SystemVerilog module a file. ti_channel holds the input tone through a first-order bandwidth with its gain and offset at its sampling instant. delay_line delays both edges of its clock by t_fixed + t_starved / (1 + k G(vctrl)), with vctrl = v_low + code v_step from the DAC's taps. The starved edge goes as 1 / (G_S + G_W), the fixed and the trimmed tail conductances. G(vctrl) = 2 n U_T q is the trimmed device's conductance near zero drain voltage over its beta, with its inversion charge q from the EKV charge relation 2 q + ln q = (vctrl - V_T) / (n U_T). G is close to vctrl - V_T in strong inversion and to 2 n U_T exp((vctrl - V_T) / (n U_T)) in weak inversion, where the low codes lie at slow_cold. k is that beta over G_S, V_T is the trimmed device's threshold as the starved edge sees it, U_T is kT/q at the corner's temperature, and the slope factor n is held at 1.22, from a fit of the same relation to the trimmed device's DC conductance at every corner. sub_adc quantizes to 8 bits with Gaussian noise from a fixed seed: 0.5 LSB rms of its own and the front end's noise from benches/noise.sp, which is an estimate from .noise of one follower behind its sampling capacitor. skew_loop wires two channels, two delay lines and two sub-ADCs to the detector RTL, starts at code 32 and prints the code after every update.

The image bench fits the model at each corner and draw. The delay line comes from DAC B's vctrl at every code and the delay cell at twelve control voltages over their span. Each channel's gain, offset and skew come from a 96-sample whole-circuit run at codes 32 and 32, fitted with the tone's harmonics up to the fifth so that a record with no whole number of periods serves. Each channel's bandwidth comes from the phase by which its Cs lags the input pins while its switch is on, and it only splits the fitted phase between bandwidth and instant, so the model's phase difference at the tone is the measured one.

## Known limits

The detector's bench lists five of its thirteen cases as misses, each printed with its reason: the loop's decision noise of about 300 fs lets the code wander a few codes about the zero-skew code, within a band of 8 to 10 codes over 256 updates in the model's records (doc/datasheet.rst, Main curves), and without noise the coherent tone's quantization leaves dead bands several codes wide. The loop's code after its last update is used as it stands, and `make records` shows its wander over 512 updates.

The skew that a full-scale tone sees between the channels before correction has a sigma of 0.95 ps over twenty draws at typical (`make tone-skew`, commit c3fa813, with only ti_core drawn), above its 0.6 ps budget, after three recorded attempts on the clock path (doc/failures.rst, The tone's skew over its budget); it has not been measured again on the drawn front end. The delay line covers 2.28 ps above code 32 at fast_cold and 2.40 ps at fast_hot, less than three times 0.95 ps. The gain mismatch between the channels reaches 0.151% in sign-off draw 2 at slow_cold, above its 0.06% budget. At fast devices and 0.425 V of input the bootstrap switch's bottom-plate pull-down still passes 1 to 1.5 uA as the switch turns off, because the release device's gate sits at vin while the switch tracks. At slow_hot each channel tracks only 348 ps of its 1 ns. Halving the sweep's 5 ps step moves every delay by 173 to 178 fs at slow_cold, all codes together, but the steps between codes by at most 3.6 fs (doc/failures.rst). The figures of the crossings marked sim and 60 ns come from the front end before its other blocks were drawn. The n-well under each follower carries no capacitance in the extracted hold stage, because Magic's extraction rules for the kit give none. CI took more than the 150 core-minutes and 90 minutes it may use (see Simulation settings and time). signoff/pending lists these open items, and doc/failures.rst records them with the other failures met so far.

## Files

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level latskew.spice |
| rtl/ | the skew detector in SystemVerilog |
| model/ | the real-number SystemVerilog model: channel, delay line, sub-ADC and the loop around the detector |
| flow/ | the detector's run through the stock OpenROAD flow |
| layout/ | one Magic script a drawn block, the delay DAC's extraction script, and the GDS fix-up and plot scripts |
| benches/ | ngspice decks, the sub-ADC input model, the command benches and the detector's testbenches |
| latskew/ | measurement and model code: held samples, spectra, sine fit, delay-line figures, the periodic sweep, the model's fits, records and plots |
| tests/ | pytest tests of the measurement code, the detector's cases in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the front end and of each drawn block, the locked limits and the open items |
| doc/ | the datasheet, the design review table, the design failures, the datasheet's plots and a picture of each drawn block |

## Benches

Every bench instantiates ti_core rather than its parts, so the same decks measure the extracted core. Inner nets of the core are probed by their extracted names, such as `xdut.xcore.xsbp_gate` for the gate of channel B's positive switch. The input comes from a 50 ohm differential driver (25 ohm a side), the clocks through 50 ohm with 30 ps edges, and the bench sinks 100 uA from iref through a current sink with 1 Mohm of output resistance. Every run discards its first 20 ns.

The sub-ADC inputs are modelled in benches/subadc_load.spice as an 8-bit SAR's input would be built, with bottom-plate sampling on 150 fF a side. While hold is high, the node read as the held sample is clamped to vss by four small NMOS instances and the capacitor's other plate follows the follower through six PMOS instances. When hold falls, the clamp opens first, so the charge it injects does not depend on the signal, and the input plate opens one stage later. While hold is low the input plate is reset to a 1.05 V bench reference, as a SAR DAC drives its plates, and the held sample is read on the clamped node halfway between the fall of hold and its next rise. The reset lets go before the clamp closes again, so the follower is kicked only by the difference between two samples. Every device of the load keeps its mismatch.

| Bench | Kind | What it measures |
|---|---|---|
| function | deck and post script | one 256-sample run of 488.28125 MHz at 0.5 Vppd, nominal devices, both codes 32: sndr_db, image_dbc, fs2_dbc, sfdr_a_dbc, sfdr_b_dbc, skew_ps, gain_mismatch_pct, offset_difference_mv, and the residual of each channel's sine fit over the first and the last quarter of the record |
| image | command (benches/image.py) | for each corner and mismatch draw: DAC B's vctrl at every code, the delay cell at twelve control voltages (sweep deck) and the front end's noise (benches/noise.sp); a 96-sample whole-circuit run at codes 32 and 32 that gives each channel's gain, offset, bandwidth and skew; the model's loop from code 32 for 128 updates of 4096 triplets with the detector RTL in Icarus; and a 256-sample whole-circuit run at the loop's last code: image_dbc, sfdr_a_dbc, sfdr_b_dbc, sndr_db, fs2_dbc, skew_before_ps, skew_after_ps (the residual skew), gain_mismatch_pct, offset_difference_mv, noise_lsb, the residual quarters, code, and device_voltage_max_v, the largest voltage between two terminals of any device of channel A's positive bootstrap switch |
| vdl | command (benches/vdl.py) | DAC B's vctrl at every code from its operating point, then the sweep deck (benches/delay_sweep.sp) at those voltages: range_ps, range_below_ps and range_above_ps (on each side of code 32), step_min_fs, step_max_fs, and the smallest nonoverlap_min_ps, track_a_min_ps and track_b_min_ps at codes 0 and 63 |
| vdl_model | command (benches/vdl_model.py) | the sweep deck at twelve control voltages and at every code's vctrl in one falling sweep; the model's delay line fitted to the twelve and run in Icarus at every code: error_max_fs, error_worst_code, the fit's own error and the fitted parameters |
| tone_skew | command (benches/tone_skew.py), no row | the image bench's 96-sample whole-circuit fit at codes 32 and 32: skew_ps, gain_mismatch_pct, offset_difference_mv, bandwidth_a_ghz, bandwidth_b_ghz. `make tone-skew` runs it over twenty draws; sign-off lists it as not run, as no row uses it |
| detector | command (benches/detector.py), no corner | the detector RTL around the model in Icarus, over the cases in tests/cases/detector.txt, and the reset test (benches/detector_reset.sv): failures, listed_misses, unknown_outputs |
| flow | command (flow/flow.py), no corner | the detector through the stock OpenROAD flow at 125 MHz, then one timing session a corner on the routed design with its extracted parasitics and a 5% derate: route_violations, setup and hold slack at the slow and fast corners |
| skew | deck | the skew of channel B against A from held ramps, with A at code 32 and B at code_b (32, or 63 for the trim_reach row): skew_ps |
| core_skew | deck, in signoff/ti_core.toml | the drawn core alone with its clock receivers, followers and sub-ADC loads, both delay lines on one control voltage at the code-32 level: skew_ps from held ramps |
| dac | deck | channel B's DAC alone, vctrl at every code from its operating point: step_min_mv, step_max_mv |
| jitter | deck | channel B's delay cell in ti_core held at its trip point through a noiseless 300 ohm, .noise from 10 kHz to 100 GHz divided by the slew of the starved edge, at codes 0, 32 and 63: jitter_fs |
| power | deck | average vdd current over four whole clock periods with a full-scale tone: power_mw |
| headroom | deck | DC transfer of one follower side from 0.175 to 0.425 V: vds_min_v (the current source's smallest source-drain voltage), current_drop_pct, gain_error_pct |

The sweep deck times channel B from what its held samples see rather than from a gate crossing, once every clock period in one transient. In every period a differential ramp of 0.75 V/ns a side crosses the common mode near B's sampling edge, and the difference on B's Cs is read as B's gate falls through the common mode, where the switch is off and the follower has not yet pulled the held node after it. The instant is the ramp's crossing plus that difference over the held slope, which two periods with 10 mV added to the input calibrate at each corner. The delay runs from the clkn crossing at vdd/2 to that instant, so it includes the whole clock path. latskew/sweep.py reads every crossing and held value from a quintic through the six samples around it, because a straight line between the 10 ps samples moved the delays with the place of the steps. vctrl_b moves to each level while the ramp returns in the period before, 1.3 ns ahead of the starved edge, through 100 ohm and a copy of DAC B's 1.54 pF decoupling capacitor, and each level is DAC B's own vctrl at a code from its operating point, so the tree's order is in every sweep. Each held sample overshoots by about 3% of its step from the sample before (slow_cold), through the follower and the sub-ADC input. A run therefore starts with three periods of warm-up, the base period, the two offset periods, two more at the calibration level and two lead-ins at its first level, and the first lead-in measures the overshoot that is taken out of every level. The skew deck does the same for both channels with a ramp that repeats every nanosecond, rising in one run and falling in another so that the channels' offsets cancel, and times each channel on its fifth sample. The non-overlap runs from the opening gate falling through 0.425 V plus vdd/2 to the closing gate rising through 0.175 V plus vdd/2, because near Nyquist the closing switch's lower terminal holds the opposite full-scale sample. Track time runs from a gate's rise to its fall through 0.3 V plus vdd/2.

The jitter figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. It is the rms noise at the delay cell output with the input held at the trip point, over the slew of the starved edge at the same level.

Mismatch draws use the kit's mismatch models with fixed seeds: `signoff run` draws seeds 1 and 2 for every row with two samples, and `signoff sim --samples 2 --seed N` draws seeds 10000 N + 1 and 10000 N + 2. Benches whose rows have no samples run on nominal devices. Both whole-circuit runs of an image draw use the function deck, so they see the same devices. The image bench's block simulations (the DAC, the sweep and the noise deck) are other netlists and draw their own mismatch, so the model's delay line comes from devices other than the whole circuit's, which the loop's sign-only steps tolerate.

## Simulation settings and time

Every simulation runs with `method=gear`. A 256-sample run takes its maximum time step from `.tran 20p`: halving it to 10 ps moved the skew at codes 32 and 32 by 0.5 fs (``function`` deck, typical, nominal, schematic), while 40 ps lost 10 dB of SNDR. The skew deck runs at a 10 ps maximum step, because at 20 ps its held differences moved by about a millivolt. The sweep deck runs at 5 ps in the ``vdl`` and ``vdl_model`` benches, because on the redrawn clock path a 10 ps step let the simulator's own time steps slide against channel B's edge and put glitches of tens of femtoseconds into single steps between codes; the image bench's twelve-level fit of the model's delay line keeps 10 ps. Halving the 5 ps step moves every delay by 173 to 178 fs at slow_cold, the integration error of the clock path's edges, but the steps between codes by at most 3.6 fs and the range by 3.8 fs (``vdl_model`` bench at slow_cold on a 2.5 ps step against the CI run, commit c3fa813), and every figure of the sweep is a difference between codes.

A run's time follows its transistor count, because the extracted netlist keeps every finger as a device. The drawn front end has 994 transistors: the core 348, the two delay DACs 276, the hold stage 346 (18 of them dummies) and the clock receivers 24, and the benches' four sub-ADC loads add 84. Before the other blocks were drawn it had 751, because a schematic instance of many fingers is one device. The hold stage's fingers are as wide as the kit's model allows (doc/failures.rst, Follower fingers past the model's width range). A 60 ns slice of the function deck at typical took 3 min 37 s of one core with every block drawn, against 2 min 53 s with the hold stage as a schematic, the two run side by side on this host. The sweep deck runs one clock period a level after a single operating point and leaves out both DACs, channel A's control voltage coming through the tree's output resistance from DAC B's code-32 tap. The image bench's first whole-circuit run holds 96 samples (119 ns) rather than 256; 64 samples moved its fitted skew by 0.35 ps against the 256-sample fit of the same run, where 96 samples moved it by 0.03 ps (function deck at typical, every block drawn).

The clean-clone CI run at commit e46f6c3 (`bash .ci/run` with an empty HOME, two jobs at a time, the host otherwise quiet) exited 0 after 141.0 minutes of wall time and 270.3 core-minutes (user 16144.8 s plus system 74.3 s), against the 90 minutes and 150 core-minutes that CI may use. `signoff run signoff/latskew.toml` took 8265 s of it, the four drawn blocks' configurations 13 to 89 s each. The six image draws took about 28 minutes each and the seven sweeps about 12 minutes each, against about 18 and 9 minutes before the other blocks were drawn: the hold stage's 346 finger devices took the place of 27 schematic instances. The clean-clone runs at commit c3fa813, with only the core drawn, took 97.3 and 105.8 minutes and 187.4 and 203.9 core-minutes. CI now runs one job a core, at most four, so a larger host finishes sooner, while a 2-core machine still takes about 141 minutes. No cut found so far keeps the figures: a 64-sample fit run moved the fitted skew by 0.35 ps, and the 256-sample records, the sweeps at every corner and the hold stage's devices are what the rows need. The open item ci_time in signoff/pending keeps this.
