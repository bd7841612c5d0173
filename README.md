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

@RESULTS@

## Using the front end

You need `signoff`, the project's sign-off command, together with ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in signoff/pending.

Run the main bench, one 256-sample run of the whole front end at typical:

    make function

Run the tests of the measurement code (CI runs the same command first):

    make test

Each command builds its own Python environment in build/venv from requirements.txt the first time, so both work on a fresh clone. `make vdl`, `make dac`, `make skew`, `make jitter`, `make power`, `make headroom` and `make image` run the other benches at typical (`CORNER=slow_cold` picks another corner), `make skew-seeds` records the skew before correction over ten seeds (two mismatch draws each) at typical, and `make signoff` runs the whole sign-off.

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

A higher code gives a higher vctrl and less delay, so channel B samples earlier. Channel A's code pins are tied to 32 inside latskew.

## Known limits

The skew between the channels before correction has a sigma of 1.00 ps at typical (ten draws, schematic), above its 0.6 ps budget, after three recorded attempts (doc/failures.rst). The delay line flattens at high codes, so the side above code 32 covers 2.4 ps at fast_hot, less than three sigma. The offset difference between the channels reaches 1.33 mV in sign-off draw 2 at fast_hot, which puts the fs/2 tone at -48.3 dBc, and the gain mismatch between the channels reaches 0.12% in draw 2 at slow_cold, above its 0.06% budget. The sweep deck's change of delay between codes 32 and 48 differs from the whole-circuit runs' change of skew by 0.12 ps, a little over one code step. The bootstrap switch lets its bottom plate dip below vss as tracking starts, so its top-plate devices see more than vdd for a moment. The core is not drawn yet, so every figure comes from the schematic. doc/failures.rst records these and the other failures met so far.

## Files

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level latskew.spice |
| benches/ | ngspice decks, the sub-ADC input model and the image command |
| latskew/ | measurement code: held samples, spectra, sine fit, delay-line figures, code search |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, its locked limits and the open items |
| doc/ | the design review table and the design failures |

## Benches

Every bench instantiates ti_core rather than its parts, so the same decks will measure the drawn core once its layout exists. The input comes from a 50 ohm differential driver (25 ohm a side), the clocks through 50 ohm with 30 ps edges, and the bench sinks 100 uA from iref through a current sink with 1 Mohm of output resistance. Every run discards its first 20 ns.

The sub-ADC inputs are modelled in benches/subadc_load.spice as an 8-bit SAR's input would be built, with bottom-plate sampling on 150 fF a side. While hold is high, the node read as the held sample is clamped to vss by four small NMOS instances and the capacitor's other plate follows the follower through six PMOS instances. When hold falls, the clamp opens first, so the charge it injects does not depend on the signal, and the input plate opens one stage later. While hold is low the input plate is reset to a 1.05 V bench reference, as a SAR DAC drives its plates, and the held sample is read on the clamped node halfway between the fall of hold and its next rise. The reset lets go before the clamp closes again, so the follower is kicked only by the difference between two samples. Every device of the load keeps its mismatch.

| Bench | Kind | What it measures |
|---|---|---|
| function | deck and post script | one 256-sample run of 488.28125 MHz at 0.5 Vppd, nominal devices, both codes 32: sndr_db, image_dbc, fs2_dbc, sfdr_a_dbc, sfdr_b_dbc, skew_ps, gain_mismatch_pct, offset_difference_mv, and the residual of each channel's sine fit over the first and the last quarter of the record |
| image | command (benches/image.py) | for each corner and mismatch draw: the skew at codes 32 and 32 from the skew deck, channel B's code from the sweep deck's delays at the codes the search visits (in batches, one sweep run a batch), and a whole-circuit run at that code: image_dbc, sfdr_a_dbc, sfdr_b_dbc, sndr_db, fs2_dbc, skew_before_ps, skew_after_ps (the residual skew), gain_mismatch_pct, offset_difference_mv, the residual quarters and code |
| vdl | deck and post script | the sweep deck: latskew with its sub-ADC loads, one sampling edge of channel B a code from its operating point: range_ps, step_min_fs, step_max_fs, and nonoverlap_ps, track_a_ps and track_b_ps at codes 0 and 63 |
| skew | deck | the skew of channel B against A at codes 32 and 32 from held ramps: skew_ps |
| dac | deck | channel B's DAC alone, vctrl at every code from its operating point: step_min_mv, step_max_mv |
| jitter | deck | channel B's delay cell in ti_core held at its trip point through a noiseless 300 ohm, .noise from 10 kHz to 100 GHz divided by the slew of the starved edge, at codes 0, 32 and 63: jitter_fs |
| power | deck | average vdd current over four whole clock periods with a full-scale tone: power_mw |
| headroom | deck | DC transfer of one follower side from 0.175 to 0.425 V: vds_min_v (the current source's smallest source-drain voltage), current_drop_pct, gain_error_pct |

The sweep deck times channel B from what its held samples see rather than from a gate crossing. A differential ramp of 0.75 V/ns a side crosses the common mode near B's sampling edge, and the difference on B's Cs is read as B's gate falls through the common mode, where the switch is off and the follower has not yet pulled the held node after it. The instant is the ramp's crossing plus that difference over the held slope, which a second run at code 32 with 10 mV added to the input calibrates at each corner. The delay runs from the clkn crossing at vdd/2 to that instant, so it includes the whole clock path. The skew deck does the same for both channels with a ramp that repeats every nanosecond, rising in one run and falling in another so that the channels' offsets cancel, and times each channel on its third sample. The non-overlap runs from the opening gate falling through 0.425 V plus vdd/2 to the closing gate rising through 0.175 V plus vdd/2, because near Nyquist the closing switch's lower terminal holds the opposite full-scale sample. Track time runs from a gate's rise to its fall through 0.3 V plus vdd/2.

The jitter figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. It is the rms noise at the delay cell output with the input held at the trip point, over the slew of the starved edge at the same level.

Mismatch draws use the kit's mismatch models with fixed seeds: `signoff run` draws seeds 1 and 2 for every row with two samples, and `signoff sim --samples 2 --seed N` draws seeds 10000 N + 1 and 10000 N + 2. Benches whose rows have no samples run on nominal devices. The image bench's decks keep the same instance order as the function deck, so every run of one draw sees the same devices.

## Simulation settings and time

Every simulation runs with `method=gear`. A 256-sample run takes its maximum time step from `.tran 20p`: halving it to 10 ps moved the skew at codes 32 and 32 by 0.5 fs (``function`` deck, typical, nominal, schematic), while 40 ps lost 10 dB of SNDR. The sweep and skew decks run at a 10 ps maximum step, because at 20 ps their held differences moved by about a millivolt.

Every transistor costs about 11 us of CPU a Newton iteration, so a run's time follows its transistor count. The front end has 647 transistors, of which the two delay DACs hold 278 and the bench's four sub-ADC loads another 84. A 256-sample run of the whole front end takes about 10 to 12 minutes of one core on a loaded machine. The sweep deck takes about 7 s a code, most of it in each code's operating point, which needs gmin stepping because the DAC trees' off branches leave floating nodes.

@CITIME@
