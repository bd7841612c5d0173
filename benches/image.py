#!/usr/bin/env python3
# Interleaving image after the model's loop

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from latskew.held import COLUMNS, FREQUENCY, PRINTED, figures, samples  # noqa: E402
from latskew.model import cell_levels, channel_model, fit_cell, fit_taps, front_end_noise, loop_parameters, run_loop  # noqa: E402
from latskew.simulation import simulate  # noqa: E402
from latskew.stress import measure, report  # noqa: E402
from latskew.sweep import COARSE_STEP, sweep  # noqa: E402
from latskew.waveform import read_wrdata  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vdl import tap_voltages  # noqa: E402

TAG = "image"
CYCLES = 125
MIDDLE = 32
AMPLITUDE_V = 0.25
UPDATES = 128
TRACK_COLUMNS = ("cap_a", "cap_b", "input", "gate_a", "gate_b")
FIT_SAMPLES = 96
FIT_STOP_NS = 119


def tone_fit(folder, tag):
    """Each channel's gain, offset, bandwidth and instant from a whole-circuit run at codes 32 and 32.

    Its 96 samples hold no whole number of the tone's periods, and the fits carry the harmonics.
    """
    run = simulate("function.sp", folder / f"whole_{MIDDLE}", MIDDLE, tag=tag, tran=f".tran 20p {FIT_STOP_NS}n")
    held = read_wrdata(run / "held.txt", COLUMNS)
    return channel_model(samples(held, FIT_SAMPLES), read_wrdata(run / "track.txt", TRACK_COLUMNS), FREQUENCY, AMPLITUDE_V)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # Fit the delay line to the DAC's taps and the delay cell at this corner
    taps = tap_voltages(folder, TAG)
    string = fit_taps(taps)
    levels = cell_levels(taps)
    # The coarser step serves here: its scatter of a few tens of femtoseconds at single levels
    # hardly moves a smooth equation fitted to twelve of them
    cell = fit_cell(levels, sweep(levels, taps[MIDDLE], folder / "cell", tag=TAG, step=COARSE_STEP)[0])
    noise_v = front_end_noise((simulate("noise.sp", folder / "noise", tag=TAG) / "run.log").read_text(errors="replace"))

    # Fit each channel to a shorter whole-circuit run at codes 32 and 32
    channels = tone_fit(folder, TAG)
    fitted = {**string, **cell, **channels}
    print(f"{TAG}: skew at codes 32 and 32 is {1e12 * channels['skew_s']:.4f} ps", flush=True)

    # Run the model's loop with the detector from code 32
    parameters = loop_parameters(fitted, noise_v, seed, UPDATES)
    codes = run_loop(parameters, folder / "loop", tag=TAG)
    code = codes[-1]
    (folder / "model.json").write_text(json.dumps({"parameters": parameters, "fitted": fitted, "codes": codes}, indent=1) + "\n")
    print(f"{TAG}: the loop reached code {code}", flush=True)

    # Run the whole circuit at the loop's code
    run = simulate("function.sp", folder / f"whole_{code}", code, tag=TAG)
    after = figures(read_wrdata(run / "held.txt", COLUMNS), CYCLES)

    # Find the bootstrap switch's largest device voltage in the same run
    stress = measure(run / "stress.txt")
    print(f"{TAG}: {report(stress)}", flush=True)

    print(f"skew_before_ps = {1e12 * channels['skew_s']:.6g}")
    print(f"gain_mismatch_before_pct = {100 * (channels['gain_b'] / channels['gain_a'] - 1):.6g}")
    print(f"code = {code}")
    print(f"codes_last_16_spread = {max(codes[-16:]) - min(codes[-16:])}")
    print(f"noise_lsb = {parameters['NOISE_LSB']:.6g}")
    print(f"skew_after_ps = {after['skew_ps']:.6g}")
    for name in PRINTED:
        if name != "skew_ps":
            print(f"{name} = {after[name]:.6g}")
    print(f"device_voltage_max_v = {stress['volts']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"{TAG}: {error}", file=sys.stderr)
        sys.exit(1)
