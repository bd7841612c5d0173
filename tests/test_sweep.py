# Delay sweep tests

import math

import numpy as np
import pytest

from latskew.sweep import (BASE, CALIBRATION_V, CHANGE, CROSSING, FIRST, GATE_LEVEL, LEAD, OFFSET, PERIOD, RAMP,
                           deck_lines, edge_figures, falling_crossing, period_delays, read_run, read_vctrl, schedule,
                           value_at)


def pwl_points(text):
    values = [float(value) for value in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_each_level_holds_from_its_edge_through_its_sample():
    levels = [0.45, 0.70, 0.60]
    lines = deck_lines(levels, 0.65, edges=(0, 2))
    points = pwl_points(lines["@LEVELS@"])
    times = [time for time, _ in points]
    assert times == sorted(times)

    def level_at(moment):
        for (start, low), (end, high) in zip(points, points[1:]):
            if start <= moment <= end:
                return low + (high - low) * (moment - start) / (end - start)
        return points[-1][1]

    # Period k's level stands from before B's starved edge, 1 ns into the period, until after its read
    periods = schedule(levels, 0.65)
    assert len(periods) == FIRST + len(levels)
    for period, level in enumerate(periods, start=1):
        for moment in (0.9e-9, 1.3e-9, 1.5e-9):
            assert level_at((period - 1) * PERIOD + moment) == pytest.approx(level)
    measured = range(FIRST, FIRST + len(levels))
    assert [periods[period - 1] for period in measured] == levels
    assert [int(period) for period in lines["@EDGES@"].split()] == [FIRST, FIRST + 2]
    assert periods[LEAD - 2] == periods[LEAD - 1] == levels[0]
    assert periods[LEAD - 3] == 0.65
    assert periods[BASE - 1] == periods[OFFSET - 1] == 0.65


def test_offset_covers_the_two_offset_samples_alone():
    lines = deck_lines([0.5, 0.6], 0.65, edges=())
    points = pwl_points(lines["@OFFSET_P@"])
    high = [time for time, value in points if value == pytest.approx(CALIBRATION_V / 2)]
    for period in (OFFSET - 1, OFFSET):
        assert min(high) < (period - 1) * PERIOD + 1.3e-9 < max(high)
    assert BASE == OFFSET - 2
    assert (BASE - 1) * PERIOD + 1.5e-9 < min(high)
    assert max(high) <= OFFSET * PERIOD + CHANGE + 1e-15
    assert pwl_points(lines["@OFFSET_N@"])[2][1] == pytest.approx(-CALIBRATION_V / 2)
    assert float(lines["@STOP@"].rstrip("n")) == pytest.approx((FIRST + 2) * PERIOD * 1e9 + 0.1)


# A falling edge through its level at a known instant, sampled on a 10 ps step
TAU = 40e-12
SHIFT = TAU * math.atanh(0.5)


def edge(time, instant):
    return 0.6 * (1 - np.tanh((time - instant + SHIFT) / TAU))


def test_falling_crossing_of_a_curved_edge_on_a_coarse_step():
    for phase in (0.0, 2.5e-12, 5e-12, 7.5e-12):
        time = np.arange(0, 400e-12, 10e-12) + phase
        found = falling_crossing(time, edge(time, 201.3e-12), GATE_LEVEL, 0, 400e-12)
        assert found == pytest.approx(201.3e-12, abs=2e-15)


def test_falling_crossing_needs_exactly_one_fall():
    time = np.arange(0, 400e-12, 10e-12)
    with pytest.raises(ValueError):
        falling_crossing(time, edge(time, 201.3e-12)[::-1], GATE_LEVEL, 0, 400e-12)
    with pytest.raises(ValueError):
        falling_crossing(time, edge(time, 201.3e-12), GATE_LEVEL, 250e-12, 400e-12)
    twice = np.concatenate((edge(time, 101.3e-12), edge(time, 101.3e-12)))
    with pytest.raises(ValueError):
        falling_crossing(np.arange(0, 800e-12, 10e-12), twice, GATE_LEVEL, 0, 800e-12)


def test_value_at_follows_a_cubic_between_samples():
    time = np.array([0.0, 1.0, 3.0, 4.5, 6.0, 6.5, 8.0])
    values = 2.0 - time + 0.5 * time**2 - 0.1 * time**3
    for moment in (0.5, 2.2, 4.0, 5.9, 7.9):
        assert value_at(time, values, moment) == pytest.approx(2.0 - moment + 0.5 * moment**2 - 0.1 * moment**3)
    with pytest.raises(ValueError):
        value_at(time, values, 8.5)


def sweep_wave(delays, gain=0.9, memory=0.0, phase=3.7e-12, half=0.57):
    """A run's clock, gate and held difference with channel B late by the given delay in each level's period.

    Each held sample overshoots by memory times its step from the sample before.
    """
    count = FIRST + len(delays)
    delay = [delays[0]] * (FIRST - 1) + list(delays) + [delays[-1]]
    delay[:LEAD - 2] = [293e-12] * (LEAD - 2)
    time = np.arange(0, count * PERIOD, 10e-12) + phase
    period = np.minimum((time // PERIOD).astype(int), count - 1)
    start = period * PERIOD

    # Move the measured periods' edges against the time steps, and keep the calibration periods'
    shift = np.where(period + 1 >= FIRST, 0.37e-12 * period, 0.0)
    clock_edge = start + 1.045e-9 + shift
    late = time - start > PERIOD / 2
    clock = np.where(late, half * (1 - np.tanh((time - clock_edge) / TAU)), 2 * half)

    # Held sample of every period, with the offset periods' 10 mV and the memory of the one before
    held = []
    for index in range(count):
        settled = gain * RAMP * (1.045e-9 + (0.37e-12 * index if index + 1 >= FIRST else 0.0) + delay[index] - CROSSING)
        if index + 1 in (OFFSET - 1, OFFSET):
            settled += gain * CALIBRATION_V
        held.append(settled - memory * (held[-1] - settled) if held else settled)

    # Gate falling 80 ps after the instant, and the difference still drifting after it
    gate_fall = clock_edge + np.take(delay, period) + 80e-12
    gate = np.where(late, edge(time, gate_fall), 1.2)
    difference = np.take(held, period) + 0.5e9 * (time - gate_fall)
    return {"time": time, "clock": clock, "gate": gate, "difference": difference}


def test_period_delays_recover_known_delays():
    delays = [297.6e-12, 288.1e-12, 293.05e-12, 291.0e-12]
    for gain, memory in ((0.9, 0.0), (1.2, 0.0), (1.05, 0.015), (1.05, -0.015)):
        found = period_delays(sweep_wave(delays, gain, memory), 0.57, len(delays))
        assert np.max(np.abs(np.array(found) - delays)) < 3e-15


def test_period_delays_fail_without_a_calibration_step_or_with_too_few_periods():
    wave = sweep_wave([290e-12, 291e-12])
    wave["difference"] = wave["difference"] * 0.1
    with pytest.raises(ValueError):
        period_delays(wave, 0.57, 2)
    with pytest.raises(ValueError):
        period_delays(sweep_wave([290e-12, 291e-12]), 0.57, 4)
    with pytest.raises(ValueError):
        period_delays(sweep_wave([293e-12, 291e-12]), 0.57, 2)


def write_run(folder, wave, log="half = 5.700000000e-01\n"):
    folder.mkdir()
    rows = [" time clock gate difference"]
    rows += [f" {t:.10e} {c:.10e} {g:.10e} {d:.10e}" for t, c, g, d in zip(wave["time"], wave["clock"], wave["gate"], wave["difference"])]
    (folder / "wave.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(log)


def test_read_run_reads_the_deck_files_or_fails(tmp_path):
    wave = sweep_wave([297.6e-12, 288.1e-12])
    write_run(tmp_path / "good", wave)
    assert read_run(tmp_path / "good", 2) == pytest.approx([297.6e-12, 288.1e-12], abs=3e-15)
    write_run(tmp_path / "no_half", wave, log="")
    with pytest.raises(ValueError):
        read_run(tmp_path / "no_half", 2)
    write_run(tmp_path / "garbled", wave)
    text = (tmp_path / "garbled" / "wave.txt").read_text().replace("gate", "gat")
    (tmp_path / "garbled" / "wave.txt").write_text(text)
    with pytest.raises(ValueError):
        read_run(tmp_path / "garbled", 2)
    with pytest.raises(ValueError):
        read_run(tmp_path / "absent", 2)


def test_edge_figures_take_the_smallest_of_unequal_values():
    log = ("nonoverlap_ps = 4.1e+02\nnonoverlap_ps = 3.9e+02\ntrack_a_ps = 6.0e+02\ntrack_b_ps = 5.8e+02\n"
           "nonoverlap_ps = 3.8e+02\nnonoverlap_ps = 4.0e+02\ntrack_a_ps = 5.7e+02\ntrack_b_ps = 5.9e+02\n")
    found = edge_figures(log, 2)
    assert found == {"nonoverlap_min_ps": 380.0, "track_a_min_ps": 570.0, "track_b_min_ps": 580.0}
    with pytest.raises(ValueError):
        edge_figures(log, 3)
    with pytest.raises(ValueError):
        edge_figures("", 1)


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
