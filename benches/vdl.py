#!/usr/bin/env python3
# Delay line over every code

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from latskew.delayline import CODES, MIDDLE, figures  # noqa: E402
from latskew.simulation import simulate  # noqa: E402
from latskew.sweep import edge_figures, read_vctrl, sweep  # noqa: E402

TAG = "vdl"


def tap_voltages(folder, tag):
    """DAC B's vctrl at each of the 64 codes, from its operating point through the tree."""
    return read_vctrl(simulate("dac.sp", folder / "dac", tag=tag) / "vctrl.txt", CODES)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Sweep B's delay over the taps from code 63 down, with the edges timed at both ends of the range
    taps = tap_voltages(folder, TAG)
    delays, log = sweep(taps[::-1], taps[MIDDLE], folder / "sweep", edges=(0, CODES - 1), tag=TAG)
    delays = delays[::-1]
    with open(folder / "delays.txt", "w") as table:
        table.write("code vctrl delay\n")
        for code in range(CODES):
            table.write(f"{code} {taps[code]:.6f} {delays[code]:.6e}\n")

    for name, value in {**figures(delays), **edge_figures(log, 2)}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"{TAG}: {error}", file=sys.stderr)
        sys.exit(1)
