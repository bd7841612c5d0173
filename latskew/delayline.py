# Delay-line range and steps

import math
import sys

CODES = 64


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
        "step_min_fs": min(steps) * 1e15,
        "step_max_fs": max(steps) * 1e15,
    }


def read_code_delays(path):
    """{code: delay} from the lines 'code = N' and 'delay = seconds' that ngspice's print writes, in pairs."""
    delays = {}
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if len(lines) % 2:
        raise ValueError(f"{path}: a code without its delay")

    for number in range(0, len(lines), 2):
        pair = [line.split("=") for line in lines[number:number + 2]]
        try:
            # ngspice may name the plot that holds each vector, as in const.code and tran2.delay
            names = [part[0].strip().rsplit(".", 1)[-1] for part in pair]
            if [len(part) for part in pair] != [2, 2] or names != ["code", "delay"]:
                raise ValueError
            value, delay = float(pair[0][1]), float(pair[1][1])
            if value != int(value) or not math.isfinite(delay):
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number + 1}: expected 'code = N' then 'delay = seconds'") from None
        code = int(value)
        if not 0 <= code < CODES:
            raise ValueError(f"{path}:{number + 1}: code {code} out of range")
        if code in delays:
            raise ValueError(f"{path}:{number + 1}: code {code} repeated")
        delays[code] = delay
    if not delays:
        raise ValueError(f"{path}: no delays")
    return delays


def read_delays(path):
    delays = read_code_delays(path)
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise ValueError(f"{path}: missing codes {missing}")
    return [delays[code] for code in range(CODES)]


def pick_code(delay_of, skew, middle=32):
    """The code whose delay change cancels a skew, by bisection on a delay that falls as the code rises.

    A channel late by skew wants that much less delay. delay_of(code) is called only for the codes
    the search visits, and the codes visited are returned with the pick.
    """
    known = {}

    def delay(code):
        if code not in known:
            known[code] = float(delay_of(code))
            if not math.isfinite(known[code]):
                raise ValueError(f"delay at code {code} is not finite")
        return known[code]

    target = delay(middle) - skew
    low, high = (middle, CODES - 1) if skew > 0 else (0, middle)
    while high - low > 1:
        centre = (low + high) // 2
        if delay(centre) > target:
            low = centre
        else:
            high = centre
    best = min((low, high), key=lambda code: abs(delay(code) - target))
    return best, sorted(known)


def worst(values, pick):
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be min or max, not {pick!r}")
    values = list(values.values()) if isinstance(values, dict) else list(values)
    if not values:
        raise ValueError("no values")
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("values are not finite")
    return min(values) if pick == "min" else max(values)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m latskew.delayline FILE", file=sys.stderr)
        return 2
    try:
        results = figures(read_delays(arguments[0]))
    except ValueError as error:
        print(f"delayline: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
