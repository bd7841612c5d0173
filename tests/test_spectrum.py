# Spectrum and skew figure tests

import numpy as np
import pytest

from latskew.sinefit import channel_skew, fit_sine
from latskew.spectrum import alias_bin, interleave_figures, sfdr_dbc

PERIOD = 1e-9
SAMPLES = 256
CYCLES = 125
FREQUENCY = CYCLES / (SAMPLES * PERIOD)
AMPLITUDE = 0.25


def interleaved(gain_a=1.0, gain_b=1.0, skew=0.0, offset_a=0.0, offset_b=0.0):
    times = np.arange(SAMPLES) * PERIOD
    late = np.where(np.arange(SAMPLES) % 2, skew, 0.0)
    gain = np.where(np.arange(SAMPLES) % 2, gain_b, gain_a)
    offset = np.where(np.arange(SAMPLES) % 2, offset_b, offset_a)
    return times, gain * AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (times + late) + 0.3) + offset


def test_alias_bin():
    assert alias_bin(125, 256) == 125
    assert alias_bin(125, 128) == 3
    assert alias_bin(375, 128) == 9


@pytest.mark.parametrize("skew", [1.5e-12, -1.5e-12])
def test_image_and_skew_match_textbook(skew):
    gain_a, gain_b = 1.0, 1.002
    times, x = interleaved(gain_a, gain_b, skew)
    rotated = gain_b * np.exp(1j * 2 * np.pi * FREQUENCY * skew)
    expected = 20 * np.log10(abs(gain_a - rotated) / abs(gain_a + rotated))

    figures = interleave_figures(x, CYCLES)
    assert figures["signal_bin"] == 125
    assert figures["image_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(-expected, abs=0.1)

    measured = channel_skew(times[0::2], x[0::2], times[1::2], x[1::2], FREQUENCY)
    assert measured == pytest.approx(skew, abs=1e-15)


def test_offset_difference_shows_at_half_rate():
    # A 2 mV difference is a 1 mV tone at fs/2, compared with the sine's mean-square power
    _, x = interleaved(offset_a=0.101, offset_b=0.099)
    figures = interleave_figures(x, CYCLES)
    expected = 10 * np.log10(0.001**2 / (AMPLITUDE**2 / 2))
    assert figures["fs2_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(-expected, abs=0.01)
    assert figures["image_dbc"] < -200


def test_sndr_of_white_noise():
    samples, cycles, sigma = 4096, 1001, 1e-3
    n = np.arange(samples)
    noise = np.random.default_rng(7).normal(0, sigma, samples)
    x = AMPLITUDE * np.sin(2 * np.pi * cycles * n / samples) + noise
    expected = 10 * np.log10(AMPLITUDE**2 / 2 / sigma**2)
    assert interleave_figures(x, cycles)["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_sfdr_picks_largest_spur():
    n = np.arange(128)
    phase = 2 * np.pi * 125 * n / 128
    third, second = 10 ** (-53 / 20), 10 ** (-60 / 20)
    x = 0.2 + AMPLITUDE * (np.sin(phase) + third * np.sin(3 * phase + 1) + second * np.sin(2 * phase))
    assert sfdr_dbc(x, 125) == pytest.approx(53, abs=0.01)


def test_sfdr_spur_at_half_rate():
    n = np.arange(128)
    x = AMPLITUDE * np.sin(2 * np.pi * 125 * n / 128) + 0.001 * (-1.0) ** n
    expected = 10 * np.log10(AMPLITUDE**2 / 2 / 0.001**2)
    assert sfdr_dbc(x, 125) == pytest.approx(expected, abs=0.01)


def test_fit_sine_phase_convention():
    times = np.arange(128) * 2 * PERIOD
    x = 0.2 * np.sin(2 * np.pi * FREQUENCY * times + 0.7) + 0.05
    fit = fit_sine(times, x, FREQUENCY)
    assert fit["amplitude"] == pytest.approx(0.2)
    assert fit["phase"] == pytest.approx(0.7)
    assert fit["offset"] == pytest.approx(0.05)
    assert fit["residual_rms"] < 1e-12


@pytest.mark.parametrize(
    "x, cycles",
    [
        (np.full(256, np.nan), 125),
        (np.append(np.zeros(255), np.inf), 125),
        (np.zeros(4), 1),
        (np.zeros(255), 125),
        (np.zeros(256), 256),
        (np.zeros(256), 128),
        (np.zeros(256), 64),
    ],
    ids=["nan", "inf", "too few", "odd length", "dc", "half rate", "image on signal"],
)
def test_interleave_figures_rejects_bad_input(x, cycles):
    with pytest.raises(ValueError):
        interleave_figures(x, cycles)


@pytest.mark.parametrize(
    "x, cycles",
    [(np.full(128, np.nan), 125), (np.zeros(4), 1), (np.zeros(128), 128), (np.zeros(128), 64)],
    ids=["nan", "too few", "dc", "half rate"],
)
def test_sfdr_rejects_bad_input(x, cycles):
    with pytest.raises(ValueError):
        sfdr_dbc(x, cycles)


def test_fit_sine_rejects_bad_input():
    times = np.arange(8.0)
    with pytest.raises(ValueError):
        fit_sine(times, np.append(np.zeros(7), np.nan), 0.1)
    with pytest.raises(ValueError):
        fit_sine(times, np.zeros(7), 0.1)


def test_harmonics_keep_out_of_a_short_record():
    # 64 samples of one channel near Nyquist hold 1.5 periods of the alias, so a third harmonic leaks
    frequency = 488.28125e6
    t = np.arange(64) * 2e-9
    for skew in (0.7e-12, -0.7e-12):
        x = 0.22 * np.sin(2 * np.pi * frequency * (t + skew)) + 0.004 * np.sin(3 * 2 * np.pi * frequency * t + 0.4) + 0.003
        plain = fit_sine(t, x, frequency)
        fitted = fit_sine(t, x, frequency, harmonics=5)
        assert fitted["phase"] / (2 * np.pi * frequency) == pytest.approx(skew, abs=1e-16)
        assert fitted["amplitude"] == pytest.approx(0.22, rel=1e-9)
        assert fitted["offset"] == pytest.approx(0.003, abs=1e-12)
        assert abs(plain["phase"] / (2 * np.pi * frequency) - skew) > 6e-15


def test_too_short_a_record_for_the_harmonics_fails():
    t = np.arange(10) * 2e-9
    with pytest.raises(ValueError):
        fit_sine(t, np.sin(t * 1e9), 488.28125e6, harmonics=5)
