# Delay sweep tests

import pytest

from latskew.sweep import CHANGE, CHUNK, PERIOD, WARMUP, deck_lines, edge_figures, read_sweep, read_vctrl, schedule


def pwl_points(text):
    values = [float(value) for value in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_each_level_holds_through_its_own_sample():
    levels = [0.45, 0.70, 0.60]
    lines = deck_lines(levels, 0.65, edges=(0, 2))
    points = pwl_points(lines["@LEVELS@"])
    times = [time for time, _ in points]
    assert times == sorted(times)

    # Period k samples near (k - 1) periods plus 1.3 ns, and the level there is the k-th of the schedule
    def level_at(moment):
        for (start, low), (end, high) in zip(points, points[1:]):
            if start <= moment <= end:
                return low + (high - low) * (moment - start) / (end - start)
        return points[-1][1]

    periods = schedule(levels, 0.65)
    assert len(periods) == WARMUP + 2 + 1 + len(levels) + 1
    for period, level in enumerate(periods, start=1):
        assert level_at((period - 1) * PERIOD + 1.3e-9) == pytest.approx(level)
    measured = [int(period) for period in lines["@PERIODS@"].split()]
    assert [periods[period - 1] for period in measured] == levels
    assert [int(period) for period in lines["@EDGES@"].split()] == [measured[0], measured[2]]
    assert periods[measured[0] - 2] == levels[0]


def test_offset_covers_only_the_calibration_sample():
    lines = deck_lines([0.5, 0.6], 0.65, edges=())
    points = pwl_points(lines["@OFFSET_P@"])
    offset_period = int(lines["@OFFSET@"])
    assert int(lines["@BASE@"]) == offset_period - 1
    sample = (offset_period - 1) * PERIOD + 1.3e-9
    high = [time for time, value in points if value == pytest.approx(0.005)]
    assert min(high) < sample < max(high)
    assert max(high) <= offset_period * PERIOD + CHANGE + 1e-15
    assert pwl_points(lines["@OFFSET_N@"])[2][1] == pytest.approx(-0.005)


def test_read_sweep_keeps_the_order_and_fails_on_garbage(tmp_path):
    path = tmp_path / "delays.txt"
    path.write_text("delay = 2.4680000000e-10\ntran1.delay = 2.4010000000e-10\n")
    assert read_sweep(path, 2) == [2.468e-10, 2.401e-10]
    for text in ("2.468e-10\n", "delay =\n", "delay = nan\n", "delay = 1.0\n", "delay = -2.4e-10\n", "held = 2.4e-10\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            read_sweep(path, 1)
    path.write_text("delay = 2.468e-10\n")
    with pytest.raises(ValueError):
        read_sweep(path, 2)
    with pytest.raises(ValueError):
        read_sweep(tmp_path / "absent.txt", 1)


def test_edge_figures_take_the_smallest_of_unequal_values():
    log = ("nonoverlap_ps = 4.1e+02\nnonoverlap_ps = 3.9e+02\ntrack_a_ps = 6.0e+02\ntrack_b_ps = 5.8e+02\n"
           "nonoverlap_ps = 3.8e+02\nnonoverlap_ps = 4.0e+02\ntrack_a_ps = 5.7e+02\ntrack_b_ps = 5.9e+02\n")
    found = edge_figures(log, 2)
    assert found == {"nonoverlap_min_ps": 380.0, "track_a_min_ps": 570.0, "track_b_min_ps": 580.0}
    with pytest.raises(ValueError):
        edge_figures(log, 3)
    with pytest.raises(ValueError):
        edge_figures("", 1)


def test_chunks_stay_under_100_ns():
    # Past 100 ns every delay comes out 20 fs shorter, so no sweep run may reach it
    lines = deck_lines([0.5] * CHUNK, 0.65, edges=(CHUNK - 1,))
    assert float(lines["@STOP@"].rstrip("n")) <= 100.1
    assert int(lines["@EDGES@"]) * PERIOD < 100e-9


def test_read_vctrl_in_code_order_or_fail(tmp_path):
    path = tmp_path / "vctrl.txt"
    path.write_text("vctrl = 4.4921000000e-01\nconst.vctrl = 4.5556000000e-01\n")
    assert read_vctrl(path, 2) == [0.44921, 0.45556]
    for text in ("vctrl = 0.45\n", "vctrl = abc\nvctrl = 0.5\n", "vctrl = -0.1\nvctrl = 0.5\n", "delay = 0.4\nvctrl = 0.5\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            read_vctrl(path, 2)
    with pytest.raises(ValueError):
        read_vctrl(tmp_path / "absent.txt", 2)
