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

Every figure below comes from the schematic: the whole front end as transistors from circuit/, simulated in ngspice with the kit's models, junction areas and estimated wire loads. None comes from a drawn layout yet, and the model is not built yet. The figures were made by one `signoff run signoff/latskew.toml` at the three corners (typical: tt, 1.2 V, 27 C; slow_cold: ss, 1.14 V, 0 C; fast_hot: ff, 1.26 V, 100 C). Rows with two mismatch draws were run with fixed seeds 1 and 2 at each corner.

| Row | Limit | Result (schematic) | Status |
|---|---|---|---|
| Image after correction, every corner, two draws | at most -55 dBc | -62.7 to -55.2 dBc, worst at typical draw 2 | met |
| SFDR, channel A, every corner, two draws | at least 50 dBc | 54.3 to 61.4 dBc, worst at slow_cold draw 2 | met |
| SFDR, channel B, every corner, two draws | at least 50 dBc | 56.6 to 67.5 dBc | met |
| SNDR, every corner, two draws | at least 44 dB | 42.97 to 54.84 dB; draw 2 misses at every corner | unmet, in signoff/pending |
| SNDR at typical, nominal devices, codes 32 and 32 | at least 44 dB | 52.0 dB | met |
| Delay range, codes 0 to 63 | at least 4 ps | 8.18 ps (fast_hot) to 10.66 ps (slow_cold) | met |
| Smallest delay step | above 0 (at least 1 fs) | 50.4 fs (slow_cold) | met |
| Largest delay step | at most 300 fs | 219 fs (slow_cold) | met |
| Delay-line jitter, estimate from .noise, codes 0, 32, 63 | at most 60 fs | 34 to 50.2 fs, worst at slow_cold code 0 | met |
| Power at typical | at most 12 mW | 7.49 mW | met |
| Follower current-source headroom at full scale (project row) | at least 0.15 V | 0.168 V (slow_cold) | met |
| Model delay against transistors | within 20 fs | model not built | open |
| Image at typical (stretch) | at most -65 dBc | -59.1 and -55.2 dBc | missed |
| SFDR at typical (stretch) | at least 56 dBc | 59.1 to 62.9 dBc | met |

Before correction, the skew between the channels was -0.16 to 3.70 ps over the six draws, and the image -44.8 to -60.8 dBc. Channel B's code came to 31 to 60, and the skew after correction was -0.51 to 0.59 ps. The fs/2 tone of the channels' offset difference is -44 dBc in draw 2 at every corner, which is what takes its SNDR under 44 dB. The non-overlap time between the channels is 385 to 590 ps at codes 0 and 63, far above the 15 ps target.

Open items, each with its reason, are listed in signoff/pending, and CI prints them. The drawn ti_core, the real-number model with its loop, the skew detector RTL and its flow, the datasheet and the planted faults are not built yet. Until the model's loop exists, the image bench picks channel B's code by a direct search on the sweep deck's delays.

## Using the front end

You need `signoff`, the project's sign-off command, together with ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in signoff/pending.

Run the main bench, one 256-sample run of the whole front end at typical:

    make function

Run the tests of the measurement code (this is what CI runs first):

    make test

`make vdl`, `make jitter`, `make power`, `make headroom` and `make image` run the other benches at typical (`CORNER=slow_cold` picks another corner), and `make signoff` runs the whole sign-off. The Python packages are listed in requirements.txt.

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

## Limits of the first cut

The bootstrap switch lets its bottom plate dip to -0.16 V as tracking starts, so its top-plate devices see up to 1.30 V at slow_cold and 1.37 V at fast_hot for a moment, and the sampling switch sees up to 1.58 V from gate to bulk while it conducts. The skew between the channels before correction has a sigma of about 1.5 ps at typical, above its 0.6 ps budget, mostly from the switch driver, so the delay line was given 8 to 11 ps of range to cover it. doc/failures.rst records these and the other failures met so far.

## Files

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level latskew.spice |
| benches/ | ngspice decks, the sub-ADC input model and the image command |
| latskew/ | measurement code: held samples, spectra, sine fit, delay-line figures |
| tests/ | pytest tests of the measurement code |
| signoff/ | the sign-off configuration, its locked limits and the open items |
| doc/ | the design review table and the design failures |

## Benches

Every bench instantiates ti_core rather than its parts, so the same decks will measure the drawn core once its layout exists. The input comes from a 50 ohm differential driver (25 ohm a side), the clocks through 50 ohm with 30 ps edges, and the bench sinks 100 uA from iref through a current sink with 1 Mohm of output resistance. The sub-ADC inputs are modelled in benches/subadc_load.spice as a PMOS switch with a feedthrough dummy onto 150 fF, clocked by hold_a or hold_b. The held sample is read on that capacitor halfway between the fall of hold and its next rise. Every run discards its first 20 ns.

| Bench | Kind | What it measures |
|---|---|---|
| function | deck and post script | one 256-sample run of 488.28125 MHz at 0.5 Vppd, nominal devices, both codes 32: sndr_db, image_dbc, fs2_dbc, sfdr_a_dbc, sfdr_b_dbc, skew_ps |
| image | command (benches/image.py) | for each corner and mismatch draw: a whole-circuit run at codes 32 and 32, the skew from a sine fit of each channel, channel B's code from a bisection on the sweep deck's delays (only the codes it visits), and a whole-circuit run at that code: image_dbc, sfdr_a_dbc, sfdr_b_dbc, sndr_db, fs2_dbc, code |
| vdl | deck and post script | the sweep deck: latskew with a quiet input and its sub-ADC loads, one sampling edge of channel B a code from its operating point, with breakpoints every 0.5 ps around the edge: range_ps, step_min_fs, step_max_fs, and nonoverlap_ps at codes 0 and 63 |
| jitter | deck | channel B's delay cell in ti_core held at its trip point through a noiseless 300 ohm, .noise from 10 kHz to 100 GHz divided by the slew of the starved edge, at codes 0, 32 and 63: jitter_fs |
| power | deck | average vdd current over four whole clock periods with a full-scale tone: power_mw |
| headroom | deck | DC transfer of one follower side from 0.175 to 0.425 V: vds_min_v (the current source's smallest source-drain voltage), current_drop_pct, gain_error_pct |

The jitter figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. It is the rms noise at the delay cell output with the input held at the trip point, over the slew of the starved edge at the same level.

The delay is taken from the clkn crossing at vdd/2 to the fall of channel B's switch gate through 0.3 V plus vdd/2, so it includes the whole clock path that sets the sampling instant. The non-overlap time runs from one channel's gate falling through that level to the other channel's gate rising through it.

Mismatch draws use the kit's mismatch models with fixed seeds 1 and 2. The image bench's decks keep the same instance order as the function deck, so every whole-circuit run and sweep run of one draw sees the same devices.

## Simulation settings

Every simulation runs with `method=gear`. A 256-sample run takes its maximum time step from `.tran 20p`. With the trapezoidal rule that step cost 3.5 dB of SFDR against a 5 ps step, while Gear integration at 20 ps and at 10 ps agree within 0.4 dB of SNDR and 0.02 dB of SFDR (function bench, typical, schematic, nominal devices).

The front end has about 600 devices, of which the two delay DACs hold 412. A 256-sample run of the whole front end takes 5.5 minutes of one core at typical on an idle machine. In the sign-off run on 8 cores, where every bench shares the machine, the benches took these times:

| Bench | Runs | Minutes each |
|---|---|---|
| function | typical | 14 |
| image | 3 corners times 2 draws, each two 256-sample runs and 6 or 7 sweep runs | 25 to 28 |
| vdl | 3 corners, 64 codes each | 21 to 23 |
| jitter | 3 corners | 2 to 3 |
| power | typical | under 1 |
| headroom | 3 corners | under 1 |

The whole `signoff run` took 40 to 45 minutes on 8 cores (about 216 core-minutes), and a whole CI run on a clean clone, installs and tests included, took 40 minutes.
