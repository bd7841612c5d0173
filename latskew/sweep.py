# Delay sweep: channel B's instant at a list of control voltages, one a clock period

import re

import numpy as np

from latskew.simulation import simulate
from latskew.waveform import printed_value, read_wrdata

PERIOD = 2e-9
WARMUP = 3
BASE = WARMUP + 1
OFFSET = BASE + 2
LEAD = OFFSET + 4
FIRST = LEAD + 1
CHANGE = 0.03e-9
EDGE = 30e-12
RAMP_RETURN = (1.60e-9, 1.70e-9)
RAMP = 1.5e9
CROSSING = 1.34e-9
CALIBRATION_V = 0.01
GATE_LEVEL = 0.3
WAVE = ("clock", "gate", "difference")
FINE_STEP = "5p"
COARSE_STEP = "10p"


def pwl(points):
    return " ".join(f"{time:.6g} {value:.9g}" for time, value in points)


def schedule(levels, calibration):
    """Level of every period: warm-up, the base period, two offset periods and two more at the calibration
    level, two lead-in periods at the first level, the list, then one more period."""
    return [calibration] * (OFFSET + 2) + [levels[0]] * 2 + list(levels) + [levels[-1]]


def deck_lines(levels, calibration, edges, step=FINE_STEP):
    """Replacements of the sweep deck's placeholders for a list of levels, edges given as indices into it."""
    periods = schedule(levels, calibration)

    # Move to each period's level while the ramp returns in the period before
    # B holds then, and vctrl_b has 1.3 ns to settle before the starved edge. The return's own
    # corners are the ramp's, so every period keeps the same time steps.
    points = [(0.0, periods[0])]
    for index in range(1, len(periods)):
        start, end = (index - 1) * PERIOD + RAMP_RETURN[0], (index - 1) * PERIOD + RAMP_RETURN[1]
        points += [(start, periods[index - 1]), (end, periods[index])]

    # Add 10 mV to the difference over both offset periods
    begin, end = (OFFSET - 2) * PERIOD + CHANGE, OFFSET * PERIOD + CHANGE
    shape = [(0.0, 0.0), (begin, 0.0), (begin + EDGE, 1.0), (end, 1.0), (end + EDGE, 0.0)]

    return {
        "@LEVELS@": pwl(points),
        "@OFFSET_P@": pwl([(time, CALIBRATION_V / 2 * value) for time, value in shape]),
        "@OFFSET_N@": pwl([(time, -CALIBRATION_V / 2 * value) for time, value in shape]),
        "@EDGES@": " ".join(str(FIRST + index) for index in edges),
        "@CONTROL_A@": f"{calibration:.9g}",
        "@STEP@": step,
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


def _polynomial(time, values, index):
    """The quintic through the six samples around the interval that starts at index, in units of that interval."""
    low = min(max(index - 2, 0), len(time) - 6)
    origin, scale = time[index], time[index + 1] - time[index]
    span = slice(low, low + 6)
    return np.polyfit((time[span] - origin) / scale, values[span], 5), origin, scale


def falling_crossing(time, values, level, start, stop):
    """The one instant between start and stop where values fall through level.

    The instant comes from a quintic through the six samples around it. A straight line between
    samples misplaces the crossing of a curved edge by an amount that depends on where the time
    steps fall, which on a 10 ps step moved the sweep's delays by up to 100 fs, and a cubic still
    by up to 8 fs.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 6 or len(time) != len(values):
        raise ValueError("need at least six samples, one value each")
    inside = np.flatnonzero((time[:-1] >= start) & (time[1:] <= stop))
    found = inside[(values[inside] > level) & (values[inside + 1] <= level)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} falls through {level:g} between {start:.4g} and {stop:.4g} s, not one")
    index = found[0]

    # Take the root in the interval nearest the straight line's
    coefficients, origin, scale = _polynomial(time, values, index)
    coefficients[-1] -= level
    roots = np.roots(coefficients)
    roots = roots[np.abs(roots.imag) < 1e-9].real
    roots = roots[(roots >= -1e-9) & (roots <= 1 + 1e-9)]
    if not len(roots):
        raise ValueError(f"no crossing of {level:g} on the quintic near {origin:.4g} s")
    straight = (values[index] - level) / (values[index] - values[index + 1])
    return origin + scale * roots[np.argmin(np.abs(roots - straight))]


def value_at(time, values, moment):
    """values at moment, on a quintic through the six samples around it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:.4g} s is outside the waveform")
    index = min(int(np.searchsorted(time, moment, side="right")) - 1, len(time) - 2)
    coefficients, origin, scale = _polynomial(time, values, index)
    return float(np.polyval(coefficients, (moment - origin) / scale))


def period_delays(wave, half, count):
    """Channel B's delay at each of count levels, from the clkn crossing at half to the instant that its held ramp gives.

    Each period's held difference is read as B's gate falls through GATE_LEVEL. The held slope comes
    from the BASE period and the second offset period, which differ by CALIBRATION_V at the input.
    Every held sample also overshoots by a small part of its step from the sample before (about 3%
    of a step of the control voltage at slow_cold, 1.6% of one at the input). The first lead-in period
    measures that part on the step from the calibration level, and it is taken out of every level.
    """
    time = wave["time"]

    def window(period):
        start = (period - 1) * PERIOD
        return start + PERIOD / 2, start + PERIOD

    def held(period):
        return value_at(time, wave["difference"], falling_crossing(time, wave["gate"], GATE_LEVEL, *window(period)))

    # Calibrate the held slope
    gain = (held(OFFSET) - held(BASE)) / CALIBRATION_V
    if not 0.5 < gain < 1.5:
        raise ValueError(f"the held difference moves {gain:.4g} times the calibration step, not about once")

    # Measure the overshoot on the first lead-in's step
    # Each sample is its settled value plus memory times its step from the sample before.
    first, previous = held(LEAD - 1), held(LEAD)
    step = first - held(LEAD - 2)
    if abs(step) < 1e-3:
        raise ValueError("the first level must move the held sample by 1 mV or more from the calibration level")
    memory = (first - previous) / step
    if not -0.1 < memory < 0.1:
        raise ValueError(f"each sample overshoots by {memory:.4g} of its step, more than a tenth")

    # Time every level with its overshoot taken out
    delays = []
    for period in range(FIRST, FIRST + count):
        measured = held(period)
        settled = (measured + memory * previous) / (1 + memory)
        previous = measured
        edge = falling_crossing(time, wave["clock"], half, *window(period))
        delay = CROSSING + (period - 1) * PERIOD + settled / (RAMP * gain) - edge
        if not 0 < delay < PERIOD:
            raise ValueError(f"period {period}: a delay of {delay:.4g} s is outside the clock period")
        delays.append(delay)
    return delays


def read_run(folder, count):
    """Delays of a sweep run's count levels, from its waveform and its log."""
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{folder}: cannot read run.log ({error.strerror})") from error
    half = printed_value(log, "half")
    wave = read_wrdata(folder / "wave.txt", WAVE)
    return period_delays(wave, half, count)


def sweep(levels, calibration, folder, edges=(), tag="sweep", step=FINE_STEP):
    """Channel B's delay at each level in one run, with the run's log for the edge prints."""
    levels = list(levels)
    if not levels or any(not 0 <= edge < len(levels) for edge in edges):
        raise ValueError("need at least one level, and edges among the levels")
    run = simulate("delay_sweep.sp", folder, tag=tag, replace=deck_lines(levels, calibration, edges, step))
    return read_run(run, len(levels)), (run / "run.log").read_text(errors="replace")


def edge_figures(log_text, count):
    """Smallest non-overlap and track times from the edge prints of a sweep's log."""
    nonoverlap = [float(value) for value in re.findall(r"(?m)^nonoverlap_ps\s*=\s*(\S+)", log_text)]
    tracks = re.findall(r"(?m)^track_a_ps\s*=\s*(\S+)\s*\n\s*track_b_ps\s*=\s*(\S+)", log_text)
    if len(nonoverlap) != 2 * count or len(tracks) != count:
        raise ValueError(f"the sweep printed {len(nonoverlap)} non-overlap and {len(tracks)} track times for {count} edge periods")
    return {"nonoverlap_min_ps": min(nonoverlap), "track_a_min_ps": min(float(a) for a, _ in tracks),
            "track_b_min_ps": min(float(b) for _, b in tracks)}
