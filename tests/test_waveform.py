# Waveform reader and edge timing tests

from pathlib import Path

import numpy as np
import pytest

from latskew.waveform import crossings, held_samples, interleave, printed_value, read_wrdata, slew_at

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_wrdata_drops_repeated_breakpoint():
    data = read_wrdata(CASES / "wrdata_breakpoint.txt", ["v(hold_b)", "v(outb)"])
    assert sorted(data) == ["time", "v(hold_b)", "v(outb)"]
    assert np.allclose(data["time"], [0, 0.25e-9, 0.5e-9, 0.75e-9, 1e-9], rtol=0, atol=1e-21)
    assert np.allclose(data["v(outb)"], [0.3, 0.35, 0.4, 0.45, 0.5])
    assert np.allclose(data["v(hold_b)"], [1.2, 1.2, 0.6, 0, 0])


@pytest.mark.parametrize(
    "text",
    [
        " time v(a)\n",
        " time v(a)\n 0 1\n",
        " time v(b)\n 0 1\n 1e-9 2\n",
        " time v(a)\n 0 1\n 1e-9 x\n",
        " time v(a)\n 0 1\n 1e-9\n",
        " time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n",
        " time v(a)\n 0 1\n 1e-9 nan\n",
        " 0 1\n 1e-9 2\n 2e-9 3\n",
    ],
    ids=["no rows", "one row", "missing column", "non-numeric", "ragged", "time backwards", "nan", "no header"],
)
def test_read_wrdata_rejects_bad_file(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# Segments of unequal length, so a crossing found on the wrong segment or edge moves
TIME = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
WAVE = np.array([0.0, 1.0, 0.0, 2.0, 0.0])


def test_crossings_both_edges():
    assert np.allclose(crossings(TIME, WAVE, 0.5, "rise"), [0.5, 3.25])
    assert np.allclose(crossings(TIME, WAVE, 0.5, "fall"), [2.0, 5.5])
    assert len(crossings(TIME, WAVE, 3.0, "rise")) == 0


def test_crossings_rejects_edge_word():
    with pytest.raises(ValueError):
        crossings(TIME, WAVE, 0.5, "both")


def test_held_samples_reads_midpoint_of_hold_low():
    # Start with hold low and end on an unpaired fall, both of which must be skipped
    time = np.array([0.0, 0.4, 0.6, 0.9, 1.1, 1.9, 2.1, 2.9, 3.1, 3.9, 4.1, 4.9, 5.1, 5.5])
    hold = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    falls, values = held_samples(time, 10 * time + 1, hold, 0.6)
    assert np.allclose(falls, [1.0, 3.0])
    assert np.allclose(values, [10 * 1.5 + 1, 10 * 3.5 + 1])


def test_slew_at_ramps():
    time = np.linspace(0, 1e-9, 11)
    rising = 2e9 * time
    assert slew_at(time, rising, 0.65, "rise") == pytest.approx(2e9)
    triangle = np.concatenate((3e9 * time, 3.0 - 3e9 * time[1:]))
    assert slew_at(np.linspace(0, 2e-9, 21), triangle, 1.0, "fall") == pytest.approx(-3e9)
    with pytest.raises(ValueError):
        slew_at(time, rising, 0.65, "rise", index=1)


def test_interleave_orders_and_starts_on_a():
    times_a = np.array([0.0, 2.0, 4.0, 6.0, 8.0])
    times_b = np.array([1.0, 3.0, 5.0, 7.0])
    values = interleave(times_a, 10 + times_a, times_b, 20 + times_b, 4, 0.5)
    assert np.allclose(values, [12, 23, 14, 25])


def test_interleave_rejects_gap_and_short_record():
    times_a = np.array([0.0, 2.0, 6.0, 8.0])
    times_b = np.array([1.0, 3.0, 5.0, 7.0])
    with pytest.raises(ValueError):
        interleave(times_a, times_a, times_b, times_b, 4, -1)
    with pytest.raises(ValueError):
        interleave(times_b - 1, times_b, times_b, times_b, 9, -1)


def test_printed_value():
    log = "slope = 1.5e+09\nskew_ps = -4.2500000000e-01\nnote: done\n"
    assert printed_value(log, "skew_ps") == -0.425
    assert printed_value(log, "slope") == 1.5e9


@pytest.mark.parametrize("log", ["", "skew_ps = 1\nskew_ps = 2\n", "skew_ps = nan\n", "skew_ps = fast\n", "a_skew_ps = 1\n"])
def test_printed_value_rejects_missing_repeated_and_garbled(log):
    with pytest.raises(ValueError):
        printed_value(log, "skew_ps")
