#!/usr/bin/env python3
# Delay-line model against the transistors

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from latskew.delayline import CODES  # noqa: E402
from latskew.model import cell_levels, delay_model, fit_cell, fit_taps  # noqa: E402
from latskew.sweep import sweep  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vdl import MIDDLE, tap_voltages  # noqa: E402

TAG = "vdl_model"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # Sweep B's delay down the cell's levels and the taps together, so that every level follows a near one
    # Each sample keeps a little of the step before it, and the cell's levels alone lie 33 to 36 mV apart.
    taps = tap_voltages(folder, TAG)
    levels = cell_levels(taps)
    order = sorted([(level, "cell", index) for index, level in enumerate(levels)] +
                   [(tap, "tap", code) for code, tap in enumerate(taps)], reverse=True)
    delays, _ = sweep([level for level, _, _ in order], taps[MIDDLE], folder / "sweep", tag=TAG)
    found = {(kind, index): delay for (_, kind, index), delay in zip(order, delays)}
    cell_delays = [found["cell", index] for index in range(len(levels))]
    transistors = [found["tap", code] for code in range(CODES)]

    # Fit the model to the taps and to the cell's levels alone
    string = fit_taps(taps)
    cell = fit_cell(levels, cell_delays, temperature)
    print(f"{TAG}: taps {string['tap_low_v']:.5f} V plus {1e3 * string['tap_step_v']:.4f} mV a code, "
          f"largest deviation {1e3 * string['tap_error_v']:.3f} mV; cell fit within {1e15 * cell['fit_error_s']:.2f} fs", flush=True)

    # Compare the SystemVerilog model's delay with the transistors' at every code
    model = delay_model({**string, **cell}, folder / "model", tag=TAG)
    errors = [model[code] - transistors[code] for code in range(CODES)]
    with open(folder / "model_delays.txt", "w") as table:
        table.write("code model_s transistors_s error_fs\n")
        for code in range(CODES):
            table.write(f"{code} {model[code]:.6e} {transistors[code]:.6e} {1e15 * errors[code]:.3f}\n")
    worst = max(range(CODES), key=lambda code: abs(errors[code]))

    print(f"error_max_fs = {1e15 * abs(errors[worst]):.6g}")
    print(f"error_worst_code = {worst}")
    print(f"tap_error_mv = {1e3 * string['tap_error_v']:.6g}")
    print(f"cell_fit_error_fs = {1e15 * cell['fit_error_s']:.6g}")
    print(f"tap_low_v = {string['tap_low_v']:.6g}")
    print(f"tap_step_mv = {1e3 * string['tap_step_v']:.6g}")
    print(f"fixed_ps = {1e12 * cell['fixed_s']:.6g}")
    print(f"starved_ps = {1e12 * cell['starved_s']:.6g}")
    print(f"trim_per_v = {cell['trim_per_v']:.6g}")
    print(f"threshold_v = {cell['threshold_v']:.6g}")
    print(f"slope_factor = {cell['slope_factor']:.6g}")
    print(f"thermal_mv = {1e3 * cell['thermal_v']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"{TAG}: {error}", file=sys.stderr)
        sys.exit(1)
