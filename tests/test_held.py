# Held-sample figure tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from latskew.held import COLUMNS, FREQUENCY, figures, main, quarter_residuals, samples
from latskew.waveform import read_wrdata

ROOT = Path(__file__).parents[1]
STEP = 10e-12
AMPLITUDE = 0.25
VDD = 1.2


def hold_wave(t, first_fall):
    """High for 0.8 ns before each fall, every 2 ns, with 20 ps edges."""
    phase = (t - first_fall) % 2e-9
    rising = np.clip((phase - 1.2e-9) / 20e-12, 0, 1)
    falling = np.clip(1 - phase / 20e-12, 0, 1)
    return VDD * np.maximum(rising, falling)


def held_wave(t, hold_falls, values):
    """Steps to each value 100 ps before its fall and keeps it until the next one."""
    index = np.searchsorted(hold_falls - 100e-12, t, side="right") - 1
    return np.where(index >= 0, values[np.clip(index, 0, None)], 0.0)


def write_run(path, skew=0.0, gain_b=1.0, offset_b=0.0, extra_a=0.0, extra_b=0.0):
    t = np.arange(0, 279e-9, STEP)
    dither = np.random.default_rng(3).normal(0, 1e-7, (2, 140))
    columns = {"time": t}
    channels = (("a", 1.7e-9, 1.0, 0.0, 0.0, extra_a), ("b", 2.7e-9, gain_b, offset_b, skew, extra_b))
    for channel, (name, start, gain, offset, late, extra) in enumerate(channels):
        falls = start + 2e-9 * np.arange(140)
        signal = gain * AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (falls + late) + 0.4) + offset + dither[channel] + extra
        columns[f"{name}_p"] = held_wave(t, falls, 0.85 + signal / 2)
        columns[f"{name}_n"] = held_wave(t, falls, 0.85 - signal / 2)
        columns[f"hold_{name}"] = hold_wave(t, start)
    names = ["time", *COLUMNS]
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


@pytest.mark.parametrize("skew", [2e-12, -2e-12])
def test_skew_sign_and_size(tmp_path, skew):
    found = figures(read_wrdata(write_run(tmp_path / "held.txt", skew=skew), COLUMNS), 125)
    assert found["skew_ps"] == pytest.approx(skew * 1e12, abs=0.01)
    rotated = np.exp(1j * 2 * np.pi * FREQUENCY * skew)
    assert found["image_dbc"] == pytest.approx(20 * np.log10(abs(1 - rotated) / abs(1 + rotated)), abs=0.1)


def test_clean_tone(tmp_path):
    found = figures(read_wrdata(write_run(tmp_path / "held.txt"), COLUMNS), 125)
    assert found["amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert found["sndr_db"] > 100
    assert found["sfdr_a_dbc"] > 100 and found["sfdr_b_dbc"] > 100


def test_gain_and_offset_mismatch(tmp_path):
    found = figures(read_wrdata(write_run(tmp_path / "held.txt", gain_b=1.01, offset_b=2e-3), COLUMNS), 125)
    assert found["image_dbc"] == pytest.approx(20 * np.log10(0.01 / 2.01), abs=0.05)
    # An offset step of 2 mV on B is a 1 mV tone at fs/2, whose power is its amplitude squared
    assert found["fs2_dbc"] == pytest.approx(10 * np.log10(1e-3**2 / ((AMPLITUDE * 1.005) ** 2 / 2)), abs=0.1)


@pytest.mark.parametrize("gain_b, offset_b", [(1.004, 1.5e-3), (0.996, -1.5e-3)])
def test_gain_and_offset_difference(tmp_path, gain_b, offset_b):
    found = figures(read_wrdata(write_run(tmp_path / "held.txt", gain_b=gain_b, offset_b=offset_b), COLUMNS), 125)
    assert found["gain_mismatch_pct"] == pytest.approx(100 * (gain_b - 1), abs=0.002)
    assert found["offset_difference_mv"] == pytest.approx(1000 * offset_b, abs=0.01)


def test_drift_shows_in_its_quarter(tmp_path):
    # A settles from 2 mV over its first samples while B drifts away over its last ones
    index = np.arange(140)
    settling = 2e-3 * np.exp(-index / 3.0)
    drifting = np.where(index > 110, 1e-4 * (index - 110), 0.0)
    found = figures(read_wrdata(write_run(tmp_path / "held.txt", extra_a=settling, extra_b=drifting), COLUMNS), 125)
    assert found["residual_a_first_mv"] > 3 * found["residual_a_last_mv"]
    assert found["residual_b_last_mv"] > 3 * found["residual_b_first_mv"]


def test_quarter_residuals_in_both_orders():
    residual = np.array([1.0] * 4 + [0.0] * 8 + [2.0] * 4)
    assert quarter_residuals(residual) == pytest.approx((1.0, 2.0))
    assert quarter_residuals(residual[::-1]) == pytest.approx((2.0, 1.0))
    with pytest.raises(ValueError):
        quarter_residuals(np.ones(7))


def test_channel_order(tmp_path):
    data = read_wrdata(write_run(tmp_path / "held.txt", offset_b=0.1), COLUMNS)
    x = samples(data)
    assert np.mean(x[1::2]) - np.mean(x[0::2]) == pytest.approx(0.1, abs=1e-3)


def test_hold_that_never_switches(tmp_path):
    data = read_wrdata(write_run(tmp_path / "held.txt"), COLUMNS)
    data["hold_b"] = np.full_like(data["hold_b"], VDD)
    with pytest.raises(ValueError):
        figures(data, 125)


def test_short_run(tmp_path):
    data = read_wrdata(write_run(tmp_path / "held.txt"), COLUMNS)
    short = {name: values[data["time"] < 200e-9] for name, values in data.items()}
    with pytest.raises(ValueError):
        figures(short, 125)


def test_command(tmp_path):
    path = write_run(tmp_path / "held.txt", skew=1e-12)
    done = subprocess.run([sys.executable, "-m", "latskew.held", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["skew_ps"]) == pytest.approx(1.0, abs=0.01)
    assert set(printed) >= {"sndr_db", "image_dbc", "fs2_dbc", "sfdr_a_dbc", "sfdr_b_dbc", "gain_mismatch_pct", "residual_b_last_mv"}


@pytest.mark.parametrize("text", ["", "time a_p\n0 1\n1e-9 2\n", "time a_p a_n b_p b_n hold_a hold_b\n0 1 2 3 x 5 6\n"])
def test_command_rejects_bad_file(tmp_path, text):
    path = tmp_path / "held.txt"
    path.write_text(text)
    assert main([str(path)]) == 1
    assert main([str(tmp_path / "absent.txt")]) == 1
