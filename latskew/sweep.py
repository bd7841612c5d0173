# Delay sweep: channel B's instant at a list of control voltages, one a clock period

import re

from latskew.simulation import simulate

PERIOD = 2e-9
WARMUP = 2
CHUNK = 43
CHANGE = 0.03e-9
EDGE = 30e-12


def pwl(points):
    return " ".join(f"{time:.6g} {value:.9g}" for time, value in points)


def schedule(levels, calibration):
    """Level of every period: warm-up and calibration at the calibration level, one lead-in period at the
    first level, the list, then one more period.

    A step of a few hundred millivolts in vctrl leaves a memory of about a period at slow_cold (220 fs
    in the next period), so the lead-in takes the step from the calibration level, and the callers
    order their levels so that neighbours differ by little.
    """
    return [calibration] * (WARMUP + 2) + [levels[0]] + list(levels) + [levels[-1]]


def deck_lines(levels, calibration, edges):
    """Replacements of the sweep deck's placeholders for a list of levels, edges given as indices into it."""
    periods = schedule(levels, calibration)

    # Change the level as clkn rises, a nanosecond before the sample
    # Every corner of the sources then falls on a corner of the clocks, at the same place in every
    # period, so each period's samples fall on the same time steps. A corner of its own shifts the
    # steps of every period after it, and the delay moves by tens of femtoseconds with them.
    points = [(0.0, periods[0])]
    for index in range(1, len(periods)):
        change = index * PERIOD + CHANGE
        points += [(change, periods[index - 1]), (change + EDGE, periods[index])]

    # Add 10 mV to the difference over the whole offset period
    offset = WARMUP + 2
    begin, end = (offset - 1) * PERIOD + CHANGE, offset * PERIOD + CHANGE
    shape = [(0.0, 0.0), (begin, 0.0), (begin + EDGE, 1.0), (end, 1.0), (end + EDGE, 0.0)]

    first = WARMUP + 4
    return {
        "@LEVELS@": pwl(points),
        "@OFFSET_P@": pwl([(time, 0.005 * value) for time, value in shape]),
        "@OFFSET_N@": pwl([(time, -0.005 * value) for time, value in shape]),
        "@BASE@": str(WARMUP + 1),
        "@OFFSET@": str(offset),
        "@PERIODS@": " ".join(str(first + index) for index in range(len(levels))),
        "@EDGES@": " ".join(str(first + index) for index in edges),
        "@STOP@": f"{len(periods) * PERIOD * 1e9 + 0.1:.4g}n",
    }


def read_values(path, name, count, low, high):
    """Values of 'name = value' lines, as ngspice's print writes them, each between low and high."""
    try:
        lines = [line.strip() for line in open(path) if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    values = []
    for number, line in enumerate(lines, start=1):
        found = re.fullmatch(rf"(?:\w+\.)?{name}\s*=\s*(\S+)", line)
        try:
            if not found:
                raise ValueError
            value = float(found[1])
            if not low < value < high:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: expected '{name} = value' between {low:g} and {high:g}") from None
        values.append(value)
    if len(values) != count:
        raise ValueError(f"{path}: {len(values)} values of {name}, not {count}")
    return values


def read_vctrl(path, count):
    """Control voltages in code order from the DAC deck."""
    return read_values(path, "vctrl", count, 0.0, 2.0)


def read_sweep(path, count):
    """Delays of the measured periods, in the order of the levels."""
    return read_values(path, "delay", count, 0.0, 1e-6)


def sweep(levels, calibration, folder, edges=(), tag="sweep"):
    """Channel B's delay at each level, in runs of at most CHUNK levels, with the runs' logs for the edge prints."""
    levels = list(levels)
    if not levels or any(not 0 <= edge < len(levels) for edge in edges):
        raise ValueError("need at least one level, and edges among the levels")
    delays, logs = [], []
    for start in range(0, len(levels), CHUNK):
        chunk = levels[start:start + CHUNK]
        inside = [edge - start for edge in edges if start <= edge < start + CHUNK]
        run = simulate("delay_sweep.sp", folder / f"run_{start // CHUNK + 1}", tag=tag, replace=deck_lines(chunk, calibration, inside))
        delays += read_sweep(run / "delays.txt", len(chunk))
        logs.append((run / "run.log").read_text(errors="replace"))
    return delays, "\n".join(logs)


def edge_figures(log_text, count):
    """Smallest non-overlap and track times from the edge prints of a sweep's log."""
    nonoverlap = [float(value) for value in re.findall(r"(?m)^nonoverlap_ps\s*=\s*(\S+)", log_text)]
    tracks = re.findall(r"(?m)^track_a_ps\s*=\s*(\S+)\s*\n\s*track_b_ps\s*=\s*(\S+)", log_text)
    if len(nonoverlap) != 2 * count or len(tracks) != count:
        raise ValueError(f"the sweep printed {len(nonoverlap)} non-overlap and {len(tracks)} track times for {count} edge periods")
    return {"nonoverlap_min_ps": min(nonoverlap), "track_a_min_ps": min(float(a) for a, _ in tracks),
            "track_b_min_ps": min(float(b) for _, b in tracks)}
