# Figures of the interleaved held samples

import sys

import numpy as np

from latskew.sinefit import channel_skew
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


def figures(data, cycles, count=COUNT, start=START):
    x = samples(data, count, start)
    found = interleave_figures(x, cycles)

    # Fit each channel on its nominal grid, B one half period after A
    nominal = np.arange(count // 2) * PERIOD
    found["skew_ps"] = channel_skew(nominal, x[0::2], nominal + PERIOD / 2, x[1::2], FREQUENCY) * 1e12
    found["sfdr_a_dbc"] = sfdr_dbc(x[0::2], cycles)
    found["sfdr_b_dbc"] = sfdr_dbc(x[1::2], cycles)
    found["amplitude_v"] = (x.max() - x.min()) / 2
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m latskew.held HELD_FILE", file=sys.stderr)
        return 2
    try:
        found = figures(read_wrdata(arguments[0], COLUMNS), cycles=round(FREQUENCY * COUNT * PERIOD / 2))
    except ValueError as error:
        print(f"held samples: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "image_dbc", "fs2_dbc", "sfdr_a_dbc", "sfdr_b_dbc", "skew_ps", "amplitude_v"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
