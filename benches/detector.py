#!/usr/bin/env python3
# Skew detector bench

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "detector_bench.sv"
RESET_BENCH = ROOT / "benches" / "detector_reset.sv"
CASES = ROOT / "tests" / "cases" / "detector.txt"
DETECTOR = ROOT / "rtl" / "skew_detector.sv"
MODEL = [ROOT / "model" / name for name in ("ti_channel.sv", "delay_line.sv", "sub_adc.sv", "front_end_model.sv")]

CODE_RESET = 32
CODE_MAX = 63
TRIPLETS = 4096

EXPECTED = {
    "converge": {"settle": int, "within": float},
    "mean": {"last": int, "within": float},
    "rail": {"settle": int, "rail": int},
    "zero": {"code": int},
    "reset": {"code": int, "clocks": int},
}
REQUIRED = {
    "converge": ("UPDATES",),
    "mean": ("UPDATES",),
    "rail": ("UPDATES",),
    "zero": ("UPDATES",),
    "reset": ("UPDATES", "RESET_UPDATE"),
}


def say(text):
    print(text, flush=True)


@dataclass
class Case:
    name: str
    kind: str
    parameters: dict
    expected: dict
    listed: str = ""


def bench_parameters(text):
    """Type of every parameter of the bench top, by name."""
    found = re.findall(r"parameter\s+(real|integer|logic\s*\[[^\]]*\])\s+(\w+)\s*=", text)
    return {name: float if kind == "real" else int for kind, name in found}


def number(text, kind, where):
    try:
        value = kind(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not {'an integer' if kind is int else 'a number'}") from None
    if value != value or abs(value) == float("inf"):
        raise ValueError(f"{where}: {text!r} is not a finite number")
    return value


def read_cases(path, parameters):
    """Cases of a case file, checked against the bench's parameters."""
    cases = []
    for index, line in enumerate(Path(path).read_text().splitlines(), 1):
        tokens = line.split("#", 1)[0].split()
        if not tokens:
            continue
        where = f"{path}:{index}"
        if len(tokens) < 2:
            raise ValueError(f"{where}: a case needs a name and a kind")
        name, kind = tokens[:2]
        if not re.fullmatch(r"[a-z0-9_]+", name):
            raise ValueError(f"{where}: bad case name {name!r}")
        if any(case.name == name for case in cases):
            raise ValueError(f"{where}: case {name} is given twice")
        if kind not in EXPECTED:
            raise ValueError(f"{where}: unknown kind {kind!r}")
        case = Case(name, kind, {}, {})
        for token in tokens[2:]:
            key, equals, value = token.partition("=")
            if not equals or not key or not value:
                raise ValueError(f"{where}: {token!r} is not name=value")
            if key == "miss":
                if case.listed:
                    raise ValueError(f"{where}: miss is given twice")
                case.listed = value.replace("_", " ")
                continue
            if key.isupper():
                if key not in parameters:
                    raise ValueError(f"{where}: the bench has no parameter {key}")
                number(value, parameters[key], where)
                target = case.parameters
            else:
                if key not in EXPECTED[kind]:
                    raise ValueError(f"{where}: {key!r} is not an outcome of a {kind} case")
                value = number(value, EXPECTED[kind][key], where)
                target = case.expected
            if key in target:
                raise ValueError(f"{where}: {key} is given twice")
            target[key] = value
        missing = [key for key in REQUIRED[kind] if key not in case.parameters]
        missing += [key for key in EXPECTED[kind] if key not in case.expected]
        if missing:
            raise ValueError(f"{where}: case {name} lacks {', '.join(missing)}")
        if int(case.parameters["UPDATES"]) < 1:
            raise ValueError(f"{where}: case {name} needs at least one update")
        cases.append(case)
    if not cases:
        raise ValueError(f"{path}: no cases")
    return cases


def run(command, folder, log):
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / log).read_text(errors="replace")
    if done.returncode:
        raise RuntimeError(f"{command[0]} failed in {folder}; see {log}")
    return text


def simulate(case, folder):
    """Compile and run the bench top with the case's parameters, returning the log."""
    folder.mkdir(parents=True, exist_ok=True)
    say(f"detector: case {case.name}")
    defines = [f"-Pdetector_bench.{key}={value}" for key, value in case.parameters.items()]
    sources = [str(path) for path in MODEL + [DETECTOR, BENCH]]
    run(["iverilog", "-g2012", "-s", "detector_bench", "-o", "bench.vvp"] + defines + sources, folder, "compile.log")
    text = run(["vvp", "-n", "bench.vvp"], folder, "run.log")
    if not re.search(r"(?m)^code = \d+$", text):
        raise RuntimeError(f"case {case.name} ended without its result line; see {folder / 'run.log'}")
    return text


def parse(text):
    """Skew table, updates, reset samples and summary of one run."""
    result = {
        "skew": {int(code): float(value) for code, value in re.findall(r"(?m)^skew (\d+) (\S+)$", text)},
        "updates": [(int(index), int(code)) for index, code in re.findall(r"(?m)^update (\d+) code (\d+)$", text)],
        "reset": {stage: (int(sum_), int(code)) for stage, sum_, code in re.findall(r"(?m)^reset (\w+) sum (-?\d+) code (\d+)$", text)},
        "releases": [int(clocks) for clocks in re.findall(r"(?m)^release update after (\d+) clocks$", text)],
        "watchdog": re.findall(r"(?m)^watchdog: .*$", text),
    }
    result.update({name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", text)})
    if len(result["skew"]) != CODE_MAX + 1:
        raise RuntimeError("the run printed no complete skew table")
    return result


def crossing(skew):
    """Fractional code where channel B's skew crosses zero, or None outside codes 0 to 63."""
    for low in range(CODE_MAX):
        if skew[low] >= 0 > skew[low + 1]:
            return low + skew[low] / (skew[low] - skew[low + 1])
    if skew[CODE_MAX] == 0:
        return float(CODE_MAX)
    return None


def first_miss(misses, text):
    """One line for a check, naming its first miss and how many followed."""
    if not misses:
        return []
    more = f" ({len(misses) - 1} more)" if len(misses) > 1 else ""
    return [text.format(*misses[0]) + more]


def step_misses(updates, start):
    """The code moves by at most one code an update and never wraps."""
    misses = []
    previous = start
    for index, code in updates:
        if abs(code - previous) > 1:
            kind = "wraps" if {previous, code} == {0, CODE_MAX} else "jumps"
            misses.append((kind, previous, code, index))
        previous = code
    return first_miss(misses, "code {} from {} to {} at update {}")


def common_misses(case, result):
    misses = []
    wanted = int(case.parameters["UPDATES"])
    if len(result["updates"]) != wanted:
        misses.append(f"{len(result['updates'])} of {wanted} updates came")
    misses += result["watchdog"]
    if result["unknown_clocks"]:
        misses.append(f"code, sum or update unknown at {result['unknown_clocks']} clocks")
    if result["releases"] and result["releases"][0] != TRIPLETS:
        misses.append(f"first update {result['releases'][0]} clocks after reset, not {TRIPLETS}")
    return misses


def direction_misses(updates, toward):
    """The first update steps the code toward a target code."""
    if not updates or abs(toward - CODE_RESET) < 0.5:
        return []
    wanted = CODE_RESET + (1 if toward > CODE_RESET else -1)
    if updates[0][1] != wanted:
        return [f"first update went to code {updates[0][1]}, not {wanted}"]
    return []


def converge_misses(case, result, notes):
    misses = step_misses(result["updates"], CODE_RESET)
    skew = result["skew"]
    target = crossing(skew)
    if target is None:
        side = CODE_MAX if skew[CODE_MAX] > 0 else 0
        misses += direction_misses(result["updates"], side)
        misses.append(f"skew does not cross zero within codes 0 to 63 ({skew[0] * 1e12:+.3f} ps at code 0, "
                      f"{skew[CODE_MAX] * 1e12:+.3f} ps at code 63)")
        return misses
    notes.append(f"zero-skew code {target:.2f}")
    misses += direction_misses(result["updates"], target)
    settle, within = case.expected["settle"], case.expected["within"]
    outside = [(code, index, abs(code - target)) for index, code in result["updates"] if index >= settle and abs(code - target) > within]
    misses += first_miss(outside, "code {} at update {} is {:.2f} codes from the zero-skew code, more than " + f"{within:g}")
    return misses


def mean_misses(case, result, notes):
    """The code's mean over the last updates lies near the zero-skew code, as the loop's noise allows."""
    misses = step_misses(result["updates"], CODE_RESET)
    target = crossing(result["skew"])
    if target is None:
        return misses + ["skew does not cross zero within codes 0 to 63"]
    last, within = case.expected["last"], case.expected["within"]
    codes = [code for _, code in result["updates"][-last:]]
    if len(codes) < last:
        return misses + [f"only {len(codes)} updates for a mean over {last}"]
    mean = sum(codes) / len(codes)
    notes.append(f"zero-skew code {target:.2f}, mean of the last {last} codes {mean:.2f}")
    if abs(mean - target) > within:
        misses.append(f"mean code {mean:.2f} is {abs(mean - target):.2f} codes from the zero-skew code, more than {within:g}")
    return misses


def rail_misses(case, result, notes):
    rail, settle = case.expected["rail"], case.expected["settle"]
    misses = step_misses(result["updates"], CODE_RESET)
    misses += direction_misses(result["updates"], rail)
    reached = next((index for index, code in result["updates"] if code == rail), None)
    if reached is not None:
        notes.append(f"rail reached at update {reached}")
    away = [(code, index) for index, code in result["updates"] if index >= settle and code != rail]
    misses += first_miss(away, "code {} at update {}, not at the rail " + str(rail))
    return misses


def zero_misses(case, result, notes):
    code = case.expected["code"]
    misses = step_misses(result["updates"], CODE_RESET)
    if result["nonzero_samples"]:
        misses.append(f"{result['nonzero_samples']} triplets held a nonzero sample")
    if result["nonzero_sums"]:
        misses.append(f"sum nonzero at {result['nonzero_sums']} clocks")
    moved = [(other, index) for index, other in result["updates"] if other != code]
    misses += first_miss(moved, "code {} at update {}, not " + str(code))
    notes.append(f"{result['clocks']} clocks")
    return misses


def reset_misses(case, result, notes):
    code, clocks = case.expected["code"], case.expected["clocks"]
    reset = result["reset"]
    if set(reset) != {"before", "low", "end"}:
        return ["no reset pulse was seen"]
    misses = []
    sum_before, code_before = reset["before"]
    if sum_before == 0:
        misses.append("sum was already zero when reset was asserted")
    if code_before == code:
        misses.append(f"code was already {code} when reset was asserted")
    notes.append(f"sum {sum_before} and code {code_before} before reset")
    for stage, label in (("low", "just after reset was asserted"), ("end", "at the end of reset")):
        sum_, held = reset[stage]
        if held != code or sum_ != 0:
            misses.append(f"code {held} and sum {sum_} {label}, not {code} and 0")
    if len(result["releases"]) < 2:
        misses.append("no update came after the reset was released")
    elif result["releases"][-1] != clocks:
        misses.append(f"first update {result['releases'][-1]} clocks after the release, not {clocks}")
    after = [(index, other) for index, other in result["updates"] if index > int(case.parameters["RESET_UPDATE"])]
    misses += step_misses(after, code)
    return misses


CHECKS = {"converge": converge_misses, "mean": mean_misses, "rail": rail_misses, "zero": zero_misses, "reset": reset_misses}


def check(case, text):
    """Misses and notes of one case."""
    result = parse(text)
    notes = []
    misses = common_misses(case, result) + CHECKS[case.kind](case, result, notes)
    codes = " ".join(str(code) for _, code in result["updates"])
    notes.append(f"codes {codes}")
    return misses, notes


def reset_test(folder):
    """Output bits left X or Z after reset, with the inputs unknown and then driven."""
    folder.mkdir(parents=True, exist_ok=True)
    say("detector: reset test")
    run(["iverilog", "-g2012", "-s", "detector_reset", "-o", "reset.vvp", str(RESET_BENCH), str(DETECTOR)], folder, "compile.log")
    text = run(["vvp", "-n", "reset.vvp"], folder, "run.log")
    found = re.search(r"(?m)^unknown_outputs = (\d+)$", text)
    if not found:
        raise RuntimeError(f"the reset test ended without its result line; see {folder / 'run.log'}")
    return int(found[1])


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise RuntimeError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the path")
    cases = read_cases(CASES, bench_parameters(BENCH.read_text()))

    # Run the reset test, then the cases one after another
    unknown_outputs = reset_test(folder / "reset_test")
    texts = [simulate(case, folder / case.name) for case in cases]

    # Check every case, one line a miss
    # A listed miss is printed with its reason and left out of the failures, but one that passes
    # counts, so that the list stays true.
    failures = 0
    listed_misses = 0
    for case, text in zip(cases, texts):
        misses, notes = check(case, text)
        if case.listed and misses:
            listed_misses += 1
            status = f"listed miss ({case.listed})"
        elif case.listed:
            failures += 1
            status = "FAIL (a listed miss now passes)"
        else:
            failures += len(misses)
            status = "pass" if not misses else f"FAIL ({len(misses)})"
        print(f"detector: {case.name} {status}, {', '.join(notes)}", flush=True)
        for miss in misses:
            print(f"detector: {case.name} miss: {miss}", flush=True)
    print(f"detector: reset test, {unknown_outputs} output bits unknown", flush=True)

    print(f"failures = {failures}")
    print(f"listed_misses = {listed_misses}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
