# Delay-line range and steps

import math

CODES = 64
MIDDLE = 32


def figures(delays):
    delays = [float(delay) for delay in delays]
    if len(delays) != CODES:
        raise ValueError(f"need {CODES} delays, not {len(delays)}")
    if not all(math.isfinite(delay) for delay in delays):
        raise ValueError("delays are not finite")

    # A higher code gives less delay, so steps are positive
    steps = [delays[code] - delays[code + 1] for code in range(CODES - 1)]
    return {
        "range_ps": (delays[0] - delays[-1]) * 1e12,
        "range_below_ps": (delays[0] - delays[MIDDLE]) * 1e12,
        "range_above_ps": (delays[MIDDLE] - delays[-1]) * 1e12,
        "step_min_fs": min(steps) * 1e15,
        "step_max_fs": max(steps) * 1e15,
    }
