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

RESULTS_TABLE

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

BENCH_TABLE

## Simulation settings

SIM_SETTINGS
