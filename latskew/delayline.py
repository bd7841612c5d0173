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


def pick_code(delays_of, skew, middle=32, step_guess=150e-15, rounds=4):
    """The code whose delay change cancels a skew, on a delay that falls as the code rises.

    A channel late by skew wants that much less delay. delays_of(codes) returns {code: delay} for a
    list of codes, so that a sweep can run them together. The search starts with the middle code and
    five codes around a guess at step_guess a code, then visits windows of five codes around its
    estimate until the target lies between the picked code and a visited neighbour, or the picked
    code is a rail.
    """
    known = {}

    def visit(codes):
        wanted = sorted({code for code in codes if 0 <= code < CODES and code not in known})
        if not wanted:
            return
        found = delays_of(wanted)
        for code in wanted:
            if code not in found:
                raise ValueError(f"no delay at code {code}")
            known[code] = float(found[code])
            if not math.isfinite(known[code]):
                raise ValueError(f"delay at code {code} is not finite")

    def clamp(code):
        return min(max(int(code), 0), CODES - 1)

    guess = clamp(middle + round(skew / step_guess))
    visit([middle, *range(guess - 2, guess + 3)])
    target = known[middle] - skew
    for _ in range(rounds):
        best = min(sorted(known), key=lambda code: abs(known[code] - target))
        neighbour = best + (1 if known[best] > target else -1)
        if not 0 <= neighbour < CODES or neighbour in known:
            return best, sorted(known)

        # Estimate the target's code from the visited span, and look around it
        low, high = min(known), max(known)
        slope = (known[low] - known[high]) / (high - low) if high > low else 0.0
        slope = slope if slope > 0 else step_guess
        centre = clamp(round(best + (known[best] - target) / slope))
        visit(range(centre - 2, centre + 3))
        visit([neighbour])
    raise ValueError(f"no code brackets the target after {rounds} rounds")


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
