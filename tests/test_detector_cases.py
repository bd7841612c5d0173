# Detector bench case tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]

# Load the bench command as a module, since benches/ is not a package
spec = importlib.util.spec_from_file_location("detector_bench", ROOT / "benches" / "detector.py")
detector = importlib.util.module_from_spec(spec)
spec.loader.exec_module(detector)

PARAMETERS = detector.bench_parameters(detector.BENCH.read_text())


def cases_from(tmp_path, text):
    path = tmp_path / "cases.txt"
    path.write_text(text)
    return detector.read_cases(path, PARAMETERS)


def test_project_cases_parse():
    cases = detector.read_cases(detector.CASES, PARAMETERS)
    assert {case.kind for case in cases} == set(detector.EXPECTED)
    assert len({case.name for case in cases}) == len(cases)


def test_case_line(tmp_path):
    [case] = cases_from(tmp_path, "# comment\n\nlate converge INSTANT_B_S=1e-12 UPDATES=8 settle=4 within=2  # note\n")
    assert case.name == "late" and case.kind == "converge"
    assert case.parameters == {"INSTANT_B_S": "1e-12", "UPDATES": "8"}
    assert case.expected == {"settle": 4, "within": 2.0}


@pytest.mark.parametrize("line", [
    "late",
    "late wander UPDATES=8",
    "late converge INSTANT_B_S=1e-12 UPDATES=8 settle=4",
    "late converge UPDATES=8 settle=4 within=two",
    "late converge UPDATES=8.5 settle=4 within=2",
    "late converge UPDATES=8 settle=4 within=nan",
    "late converge UPDATES=8 settle=4 within",
    "late converge UPDATES=8 =4 within=2",
    "late converge SKEW_PS=1 UPDATES=8 settle=4 within=2",
    "late converge UPDATES=8 settle=4 within=2 rail=63",
    "late converge UPDATES=8 UPDATES=9 settle=4 within=2",
    "late converge UPDATES=0 settle=4 within=2",
    "Late-1 converge UPDATES=8 settle=4 within=2",
    "reset_mid reset UPDATES=4 code=32 clocks=4096",
])
def test_garbled_case_fails(tmp_path, line):
    with pytest.raises(ValueError):
        cases_from(tmp_path, line + "\n")


def test_repeated_name_and_empty_file_fail(tmp_path):
    with pytest.raises(ValueError):
        cases_from(tmp_path, "zero zero UPDATES=2 code=32\nzero zero UPDATES=3 code=32\n")
    with pytest.raises(ValueError):
        cases_from(tmp_path, "# nothing here\n")


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(OSError):
        detector.read_cases(tmp_path / "absent.txt", PARAMETERS)


def skew_table(crossing_code, step=100e-15):
    return {code: (crossing_code - code) * step for code in range(64)}


def test_crossing_interpolates_and_stays_in_range():
    assert detector.crossing(skew_table(22.4)) == pytest.approx(22.4)
    assert detector.crossing(skew_table(63)) == 63
    assert detector.crossing(skew_table(80)) is None
    assert detector.crossing(skew_table(-3)) is None


def test_steps_flag_wraps_and_jumps():
    assert detector.step_misses([(1, 33), (2, 34), (3, 33)], 32) == []
    [wrap] = detector.step_misses([(1, 63), (2, 0)], 63)
    assert "wraps from 63 to 0 at update 2" in wrap
    [jump] = detector.step_misses([(1, 34), (2, 36), (3, 30)], 32)
    assert jump.startswith("code jumps from 32 to 34 at update 1") and jump.endswith("(2 more)")


def test_parse_reads_the_bench_log():
    lines = [f"skew {code} {(40 - code) * 1e-13:.6e}" for code in range(64)]
    lines += ["release update after 4096 clocks", "update 1 code 33", "reset before sum -12 code 33",
              "clocks = 4097", "nonzero_samples = 4097", "nonzero_sums = 4000", "unknown_clocks = 0", "code = 33"]
    result = detector.parse("\n".join(lines) + "\n")
    assert result["updates"] == [(1, 33)]
    assert result["reset"] == {"before": (-12, 33)}
    assert result["releases"] == [4096]
    assert result["code"] == 33 and result["unknown_clocks"] == 0
    assert detector.crossing(result["skew"]) == pytest.approx(40)


def test_parse_needs_the_skew_table():
    with pytest.raises(RuntimeError):
        detector.parse("update 1 code 33\ncode = 33\n")


def test_a_listed_miss_keeps_its_reason_once(tmp_path):
    parameters = detector.bench_parameters(detector.BENCH.read_text())
    path = tmp_path / "cases.txt"
    path.write_text("slow converge INSTANT_B_S=1e-12 UPDATES=8 settle=4 within=2 miss=noise_wanders\n")
    case = detector.read_cases(path, parameters)[0]
    assert case.listed == "noise wanders"
    path.write_text("slow converge INSTANT_B_S=1e-12 UPDATES=8 settle=4 within=2 miss=a miss=b\n")
    with pytest.raises(ValueError):
        detector.read_cases(path, parameters)
