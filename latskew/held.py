# Figures of the interleaved held samples

import sys

import numpy as np

from latskew.sinefit import fit_sine, phase_skew
from latskew.spectrum import interleave_figures, sfdr_dbc
from latskew.waveform import held_samples, interleave, read_wrdata

FREQUENCY = 488.28125e6
PERIOD = 2e-9
COUNT = 256
START = 20e-9
COLUMNS = ("a_p", "a_n", "b_p", "b_n", "hold_a", "hold_b")


def samples(data, count=COUNT, start=START):
    """The interleaved differential held samples, channel A first."""
    channels = []
    for name in "ab":
        hold = data[f"hold_{name}"]
        level = (hold.max() + hold.min()) / 2
        if hold.max() - hold.min() < 0.5:
            raise ValueError(f"hold_{name} never switches")
        times, positive = held_samples(data["time"], data[f"{name}_p"], hold, level)
        _, negative = held_samples(data["time"], data[f"{name}_n"], hold, level)
        channels += [times, positive - negative]
    return interleave(*channels, count, start)


def quarter_residuals(residual):
    """Rms of a fit's residual over the first and the last quarter of the record."""
    quarter = len(residual) // 4
    if quarter < 2:
        raise ValueError(f"{len(residual)} samples are too few for quarters")
    first, last = residual[:quarter], residual[-quarter:]
    return np.sqrt(np.mean(first**2)), np.sqrt(np.mean(last**2))


def figures(data, cycles, count=COUNT, start=START):
    x = samples(data, count, start)
    found = interleave_figures(x, cycles)

    found["sfdr_a_dbc"] = sfdr_dbc(x[0::2], cycles)
    found["sfdr_b_dbc"] = sfdr_dbc(x[1::2], cycles)
    found["amplitude_v"] = (x.max() - x.min()) / 2

    # Fit each channel on its nominal grid, B one half period after A, and compare the fits
    nominal = np.arange(count // 2) * PERIOD
    fit_a = fit_sine(nominal, x[0::2], FREQUENCY)
    fit_b = fit_sine(nominal + PERIOD / 2, x[1::2], FREQUENCY)
    found["skew_ps"] = phase_skew(fit_a["phase"], fit_b["phase"], FREQUENCY) * 1e12
    found["gain_mismatch_pct"] = 100 * (fit_b["amplitude"] / fit_a["amplitude"] - 1)
    found["offset_difference_mv"] = 1000 * (fit_b["offset"] - fit_a["offset"])
    for name, fit in (("a", fit_a), ("b", fit_b)):
        first, last = quarter_residuals(fit["residual"])
        found[f"residual_{name}_first_mv"] = 1000 * first
        found[f"residual_{name}_last_mv"] = 1000 * last
    return found


PRINTED = ("sndr_db", "image_dbc", "fs2_dbc", "sfdr_a_dbc", "sfdr_b_dbc", "skew_ps", "amplitude_v", "gain_mismatch_pct",
           "offset_difference_mv", "residual_a_first_mv", "residual_a_last_mv", "residual_b_first_mv", "residual_b_last_mv")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m latskew.held HELD_FILE", file=sys.stderr)
        return 2
    try:
        found = figures(read_wrdata(arguments[0], COLUMNS), cycles=round(FREQUENCY * COUNT * PERIOD / 2))
    except ValueError as error:
        print(f"held samples: {error}", file=sys.stderr)
        return 1
    for name in PRINTED:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
