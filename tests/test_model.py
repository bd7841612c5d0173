# Model parameter tests

import math

import numpy as np
import pytest

from latskew.sinefit import fit_sine

from latskew.model import (CELL_NAMES, SLOPE_FACTOR, bandwidth_from_track, cell_delay, channel_model, delay_model, fit_cell, fit_taps,
                           front_end_noise, inversion_charge, late_track, loop_parameters, run_loop, thermal_voltage,
                           trim_conductance)

FREQUENCY = 488.28125e6
COLD = 0.0
CELL = {"fixed_s": 322e-12, "starved_s": 25e-12, "trim_per_v": 2.1, "threshold_v": 0.32, "slope_factor": SLOPE_FACTOR,
        "thermal_v": thermal_voltage(COLD)}
LEVELS = np.linspace(0.195, 0.556, 12)


def test_taps_on_a_line_and_off_it():
    codes = np.arange(64)
    taps = 0.45 + 6.3e-3 * codes
    found = fit_taps(taps)
    assert found["tap_low_v"] == pytest.approx(0.45)
    assert found["tap_step_v"] == pytest.approx(6.3e-3)
    assert found["tap_error_v"] < 1e-12

    # one tap 1 mV high, first at the bottom and then at the top
    for code in (3, 60):
        bent = taps.copy()
        bent[code] += 1e-3
        assert fit_taps(bent)["tap_error_v"] == pytest.approx(1e-3, rel=0.1)


def test_taps_that_fall_or_are_missing_fail():
    with pytest.raises(ValueError):
        fit_taps(0.85 - 6.3e-3 * np.arange(64))
    with pytest.raises(ValueError):
        fit_taps(0.45 + 6.3e-3 * np.arange(63))


def test_thermal_voltage_at_known_temperatures():
    assert thermal_voltage(27.0) == pytest.approx(25.85e-3, rel=1e-3)
    assert thermal_voltage(100.0) / thermal_voltage(0.0) == pytest.approx(373.15 / 273.15)
    for wrong in (-300.0, 1000.0, "warm"):
        with pytest.raises(ValueError):
            thermal_voltage(wrong)


def test_inversion_charge_solves_its_relation():
    for charge in (1e-6, 0.5, 1.0, 3.0, 40.0):
        assert inversion_charge(2 * charge + math.log(charge)) == pytest.approx(charge, rel=1e-12)
    drives = np.linspace(-40.0, 80.0, 241)
    charges = inversion_charge(drives)
    assert np.max(np.abs(2 * charges + np.log(charges) - drives)) < 1e-12


def test_trim_conductance_in_strong_and_weak_inversion():
    thermal = thermal_voltage(COLD)
    slope = SLOPE_FACTOR * thermal

    # Weak inversion: exponential with a slope of n U_T, not twice that
    weak = trim_conductance(np.array([0.0, 0.1]), 0.35, SLOPE_FACTOR, thermal)
    assert weak[0] == pytest.approx(2 * slope * math.exp(-0.35 / slope), rel=1e-3)
    assert math.log(weak[1] / weak[0]) == pytest.approx(0.1 / slope, rel=1e-3)

    # Strong inversion: vctrl - V_T less n U_T ln q, so a unit slope far above the threshold
    strong = trim_conductance(np.array([1.3, 1.4]), 0.35, SLOPE_FACTOR, thermal)
    assert strong[0] == pytest.approx(0.95 - slope * math.log(strong[0] / (2 * slope)), rel=1e-9)
    assert (strong[1] - strong[0]) / 0.1 == pytest.approx(1.0, abs=0.05)
    assert trim_conductance(0.35 + 2 * slope, 0.35, SLOPE_FACTOR, thermal) == pytest.approx(2 * slope)


def test_cell_fit_recovers_known_parameters():
    # A knee inside the span at 0 C, and a span wholly above the threshold at 100 C
    hot = {"fixed_s": 247e-12, "starved_s": 20e-12, "trim_per_v": 2.3, "threshold_v": 0.08, "slope_factor": SLOPE_FACTOR,
           "thermal_v": thermal_voltage(100.0)}
    for cell, vctrl, temperature in ((CELL, LEVELS, COLD), (hot, np.linspace(0.216, 0.614, 12), 100.0)):
        print(f"fitting a cell with its threshold at {cell['threshold_v']} V")
        found = fit_cell(vctrl, cell_delay(vctrl, **cell), temperature)
        assert found["fit_error_s"] < 0.01e-15
        assert found["thermal_v"] == pytest.approx(cell["thermal_v"])
        for name in CELL_NAMES:
            assert found[name] == pytest.approx(cell[name], rel=1e-3), name


def test_cell_fit_reads_the_knee_at_its_own_temperature():
    vctrl = LEVELS
    hot = {**CELL, "thermal_v": thermal_voltage(100.0)}
    found = fit_cell(vctrl, cell_delay(vctrl, **hot), 100.0)
    assert found["fit_error_s"] < 0.01e-15
    for name in CELL_NAMES:
        assert found[name] == pytest.approx(hot[name], rel=1e-3), name

    # Near the threshold the two temperatures' curves differ by far more than the fit's error
    assert abs(cell_delay(0.30, **hot) - cell_delay(0.30, **CELL)) > 50e-15
    assert fit_cell(vctrl, cell_delay(vctrl, **hot), COLD)["fit_error_s"] > 0.5e-15


def test_cell_fit_takes_the_corner_temperature_or_fails(monkeypatch):
    vctrl = LEVELS
    hot = {**CELL, "thermal_v": thermal_voltage(100.0)}
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    assert fit_cell(vctrl, cell_delay(vctrl, **hot))["thermal_v"] == pytest.approx(hot["thermal_v"])
    for wrong in ("", "hot"):
        monkeypatch.setenv("SIGNOFF_TEMP", wrong)
        with pytest.raises(ValueError):
            fit_cell(vctrl, cell_delay(vctrl, **hot))
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(ValueError):
        fit_cell(vctrl, cell_delay(vctrl, **hot))


def test_cell_fit_takes_unequal_points_in_either_order():
    vctrl = np.array([0.195, 0.22, 0.27, 0.29, 0.33, 0.36, 0.41, 0.44, 0.47, 0.51, 0.53, 0.556])
    delays = cell_delay(vctrl, **CELL) + 1e-15 * np.array([1.0, -2.0, 0.5, 3.0, -1.0, 0.0, 2.0, -3.0, 1.5, -0.5, 2.5, -2.0])
    forward = fit_cell(vctrl, delays, COLD)
    backward = fit_cell(vctrl[::-1], delays[::-1], COLD)
    shuffled = np.array([5, 0, 11, 3, 8, 1, 10, 6, 2, 9, 4, 7])
    mixed = fit_cell(vctrl[shuffled], delays[shuffled], COLD)
    for name in (*CELL_NAMES, "fit_error_s"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-4), name
        assert mixed[name] == pytest.approx(forward[name], rel=1e-4), name
    assert 2e-15 < forward["fit_error_s"] < 4e-15


def test_cell_delay_falls_with_vctrl():
    delays = cell_delay(np.array([0.2, 0.4, 0.6]), **CELL)
    assert delays[0] > delays[1] > delays[2]
    assert delays[0] < CELL["fixed_s"] + CELL["starved_s"]


def test_cell_fit_refuses_garbled_or_missing_input():
    vctrl = LEVELS
    delays = cell_delay(vctrl, **CELL)
    bad = [(vctrl, delays[::-1], COLD), (vctrl[:5], delays[:5], COLD), (vctrl, delays[:11], COLD),
           (vctrl, np.where(np.arange(12) == 4, np.nan, delays), COLD), (np.full(12, 0.6), delays, COLD),
           (vctrl, delays, float("nan")), ([], [], COLD)]
    for arguments in bad:
        with pytest.raises(ValueError):
            fit_cell(*arguments)


def test_delay_line_model_follows_the_fitted_equation(tmp_path):
    fitted = {**CELL, "tap_low_v": 0.2048, "tap_step_v": 5.4181e-3}
    model = delay_model(fitted, tmp_path / "line")
    vctrl = fitted["tap_low_v"] + fitted["tap_step_v"] * np.arange(64)
    expected = cell_delay(vctrl, **CELL)
    assert max(abs(model[code] - expected[code]) for code in range(64)) < 0.6e-15


def track_record(bandwidth, lag_from_source=True, period=2e-9, count=64):
    """A tracking capacitor that follows a tone through a first-order low pass in the second half of each period."""
    time = np.arange(0, count * period, 5e-12)
    source = 0.25 * np.sin(2 * np.pi * FREQUENCY * time)
    lag = math.atan(FREQUENCY / bandwidth)
    gain = 1 / math.hypot(1, FREQUENCY / bandwidth)
    lagged = gain * 0.25 * np.sin(2 * np.pi * FREQUENCY * time - (lag if lag_from_source else -lag))
    gate = np.where((time % period) >= period / 2, 1.8, 0.0)
    return time, lagged, source, gate


def test_bandwidth_from_a_known_lag():
    for bandwidth in (5e9, 20e9):
        time, capacitor, source, hold = track_record(bandwidth)
        assert bandwidth_from_track(time, capacitor, source, hold, FREQUENCY) == pytest.approx(bandwidth, rel=1e-3)


def test_bandwidth_with_capacitor_and_input_swapped_fails():
    time, capacitor, source, hold = track_record(10e9)
    with pytest.raises(ValueError):
        bandwidth_from_track(time, source, capacitor, hold, FREQUENCY)


def test_late_track_takes_the_end_of_each_track_phase():
    time, _, _, gate = track_record(10e9)
    chosen = late_track(time, gate)
    phase = time[chosen] % 2e-9
    assert phase.min() > 1.25e-9 - 1e-15 and phase.max() < 1.98e-9 + 1e-15
    assert phase.min() < 1.26e-9 and phase.max() > 1.97e-9
    with pytest.raises(ValueError):
        late_track(time, np.linspace(0, 1e-3, len(time)))


def test_channel_model_puts_the_skew_into_b():
    period = 2e-9
    bandwidth = {"a": 20e9, "b": 10e9}
    skew = 0.7e-12
    count = 256
    times = np.arange(count) * period / 2 + np.where(np.arange(count) % 2, skew, 0.0)
    gains = np.where(np.arange(count) % 2, 0.91, 0.90)
    lags = np.where(np.arange(count) % 2, math.atan(FREQUENCY / bandwidth["b"]), math.atan(FREQUENCY / bandwidth["a"]))
    magnitudes = 1 / np.sqrt(1 + (FREQUENCY / np.where(np.arange(count) % 2, bandwidth["b"], bandwidth["a"]))**2)
    interleaved = 0.002 + gains * magnitudes * 0.25 * np.sin(2 * np.pi * FREQUENCY * times - lags)
    track = {}
    for name in "ab":
        time, capacitor, source, hold = track_record(bandwidth[name])
        track.update({"time": time, f"cap_{name}": capacitor, "input": source, f"gate_{name}": hold})
    found = channel_model(interleaved, track, FREQUENCY, 0.25)
    assert found["gain_a"] == pytest.approx(0.90, rel=1e-4)
    assert found["gain_b"] == pytest.approx(0.91, rel=1e-4)
    assert found["offset_a_v"] == pytest.approx(0.002, abs=1e-6)
    assert found["instant_b_s"] == pytest.approx(skew, abs=1e-16)
    measured = skew - (lags[1] - lags[0]) / (2 * np.pi * FREQUENCY)
    assert found["skew_s"] == pytest.approx(measured, abs=1e-16)


def test_loop_parameters_add_the_noises():
    fitted = {**CELL, "tap_low_v": 0.45, "tap_step_v": 6.3e-3, "gain_a": np.float64(0.9), "gain_b": 0.9, "offset_a_v": 0.0, "offset_b_v": 0.0,
              "bandwidth_a_hz": 2e10, "bandwidth_b_hz": 2e10, "instant_a_s": 0.0, "instant_b_s": 1e-12}
    lsb = 1.05 * 0.5 * 0.9 / 256
    parameters = loop_parameters(fitted, 0.5 * lsb, 3, 8)
    assert parameters["LSB_V"] == pytest.approx(lsb)
    assert parameters["NOISE_LSB"] == pytest.approx(math.sqrt(0.5))
    assert parameters["INSTANT_B_S"] == 1e-12
    assert parameters["SEED"] == 3 and parameters["UPDATES"] == 8
    assert all(type(value) in (float, int) for value in parameters.values())


def test_loop_steps_a_late_channel_b_up_and_an_early_one_down(tmp_path):
    fitted = {**CELL, "tap_low_v": 0.45, "tap_step_v": 6.3e-3, "gain_a": 0.9, "gain_b": 0.9, "offset_a_v": 0.0, "offset_b_v": 0.0,
              "bandwidth_a_hz": 2e10, "bandwidth_b_hz": 2e10, "instant_a_s": 0.0, "instant_b_s": 2e-12}
    late = run_loop(loop_parameters(fitted, 0.0, 1, 3), tmp_path / "late")
    assert late == [33, 34, 35]
    early = run_loop(loop_parameters({**fitted, "instant_b_s": -2e-12}, 0.0, 1, 3), tmp_path / "early")
    assert early == [31, 30, 29]


def test_noise_is_read_once_or_fails():
    assert front_end_noise("onoise_total = 1.5e-04\n") == pytest.approx(1.5e-4)
    for text in ("", "onoise_total = 1.5e-04\nonoise_total = 2e-04\n", "onoise_total = 3\n"):
        with pytest.raises(ValueError):
            front_end_noise(text)
