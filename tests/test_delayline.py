# Delay-line figure tests

import subprocess
import sys
from pathlib import Path

import pytest

from latskew.delayline import figures, pick_code, read_delays

ROOT = Path(__file__).parents[1]


def delays_from(steps, first=50e-12):
    delays = [first]
    for step in steps:
        delays.append(delays[-1] - step)
    return delays


# One short and one long step, placed so that code order matters
STEPS = [100e-15] * 63
STEPS[10], STEPS[40] = 50e-15, 250e-15


def test_figures_of_unequal_steps():
    for steps in (STEPS, STEPS[::-1]):
        result = figures(delays_from(steps))
        assert result["range_ps"] == pytest.approx(sum(steps) * 1e12)
        assert result["step_min_fs"] == pytest.approx(50)
        assert result["step_max_fs"] == pytest.approx(250)


def test_figures_show_reversed_and_non_monotonic_codes():
    result = figures(delays_from(STEPS)[::-1])
    assert result["range_ps"] == pytest.approx(-sum(STEPS) * 1e12)
    assert result["step_min_fs"] == pytest.approx(-250)
    assert result["step_max_fs"] == pytest.approx(-50)

    steps = list(STEPS)
    steps[20] = -30e-15
    assert figures(delays_from(steps))["step_min_fs"] == pytest.approx(-30)


@pytest.mark.parametrize(
    "delays",
    [delays_from(STEPS)[:63], delays_from(STEPS) + [0.0], delays_from(STEPS)[:63] + [float("nan")]],
    ids=["63 codes", "65 codes", "nan"],
)
def test_figures_rejects_bad_input(delays):
    with pytest.raises(ValueError):
        figures(delays)


def write_delays(tmp_path, delays, order):
    path = tmp_path / "delays.txt"
    path.write_text("".join(f"code = {code:.12e}\ndelay = {delays[code]:.12e}\n" for code in order))
    return path


def test_read_delays_any_order(tmp_path):
    delays = delays_from(STEPS)
    order = list(range(0, 64, 2)) + list(range(63, 0, -2))
    assert read_delays(write_delays(tmp_path, delays, order)) == pytest.approx(delays, abs=1e-20)


@pytest.mark.parametrize(
    "order, extra",
    [(range(63), ""), (list(range(64)) + [5], ""), (range(64), "code = 12\n"), (range(63), "code = x\ndelay = 1e-12\n"),
     (range(64), "code = 64\ndelay = 1e-12\n"), (range(63), "code = 63\ndelay = nan\n"),
     (range(63), "delay = 1e-12\ncode = 63\n"), (range(63), "code = 63.5\ndelay = 1e-12\n")],
    ids=["missing code", "duplicate", "code alone", "garbled code", "code out of range", "nan", "swapped lines",
         "fractional code"],
)
def test_read_delays_rejects_bad_file(tmp_path, order, extra):
    path = write_delays(tmp_path, delays_from(STEPS), order)
    path.write_text(path.read_text() + extra)
    with pytest.raises(ValueError):
        read_delays(path)


def test_read_delays_with_plot_names(tmp_path):
    delays = delays_from(STEPS)
    path = tmp_path / "delays.txt"
    path.write_text("".join(f"const.code = {code:.10e}\ntran{code + 2}.delay = {delays[code]:.10e}\n" for code in range(64)))
    assert read_delays(path) == pytest.approx(delays, abs=1e-20)


def test_read_delays_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_delays(tmp_path / "absent.txt")


def run_command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "latskew.delayline", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )


def test_command_prints_figures(tmp_path):
    result = run_command(write_delays(tmp_path, delays_from(STEPS), range(64)))
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["range_ps"]) == pytest.approx(sum(STEPS) * 1e12, rel=1e-5)
    assert float(printed["step_min_fs"]) == pytest.approx(50, rel=1e-5)
    assert float(printed["step_max_fs"]) == pytest.approx(250, rel=1e-5)


def test_command_fails_on_bad_file(tmp_path):
    result = run_command(write_delays(tmp_path, delays_from(STEPS), range(63)))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing codes" in result.stderr
    assert run_command(tmp_path / "absent.txt").returncode != 0
    assert run_command().returncode != 0


def line(slope_fs, start=270e-12, bow=0.0):
    """A delay that falls with the code, slightly bowed so that steps differ."""
    return lambda code: start - slope_fs * 1e-15 * code - bow * 1e-15 * (code - 32) ** 2


def batched(delay):
    """delays_of for pick_code, which counts its calls."""
    calls = []

    def delays_of(codes):
        calls.append(list(codes))
        return {code: delay(code) for code in codes}

    return delays_of, calls


@pytest.mark.parametrize("skew, expected", [(1.5e-12, 32 + 10), (-1.5e-12, 32 - 10), (0.0, 32), (20e-12, 63), (-20e-12, 0)])
def test_pick_code_cancels_skew(skew, expected):
    delays_of, calls = batched(line(150))
    code, visited = pick_code(delays_of, skew)
    assert code == expected
    assert len(visited) <= 12 and len(calls) <= 3


@pytest.mark.parametrize("slope_fs, bow", [(100, 0.0), (220, 0.0), (150, 2.0), (150, -2.0)])
def test_pick_code_when_the_guess_is_off(slope_fs, bow):
    # The target is found even where the step differs from the guess and the curve bends
    delay = line(slope_fs, bow=bow)
    for skew in (1.2e-12, -1.2e-12):
        code, _ = pick_code(batched(delay)[0], skew)
        target = delay(32) - skew
        assert all(abs(delay(code) - target) <= abs(delay(other) - target) for other in range(64))


def test_pick_code_takes_nearest():
    # 1.0 ps at 150 fs a code lies between codes 38 and 39, nearer 39
    code, _ = pick_code(batched(line(150))[0], 1.0e-12)
    assert code == 39


def test_pick_code_rejects_bad_delays():
    with pytest.raises(ValueError):
        pick_code(lambda codes: {code: float("nan") for code in codes}, 1e-12)
    with pytest.raises(ValueError):
        pick_code(lambda codes: {}, 1e-12)
