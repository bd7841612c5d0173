# Coherent spectra of held samples

import numpy as np

MIN_SAMPLES = 8


def alias_bin(cycles, n):
    if cycles != int(cycles):
        raise ValueError(f"cycles must be a whole number, not {cycles}")
    folded = int(cycles) % n
    return min(folded, n - folded)


def _power(x, cycles, even):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < MIN_SAMPLES:
        raise ValueError(f"need at least {MIN_SAMPLES} samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("samples are not finite")
    n = len(x)
    if even and n % 2:
        raise ValueError(f"need an even number of samples, not {n}")
    signal = alias_bin(cycles, n)
    if signal == 0 or 2 * signal == n:
        raise ValueError(f"signal lands in bin {signal} of {n}")

    # Scale to one-sided power per bin
    power = np.abs(np.fft.rfft(x)) ** 2
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2
    return power, signal


def interleave_figures(x, cycles):
    power, signal = _power(x, cycles, even=True)
    n = len(x)
    image = n // 2 - signal
    if image == signal:
        raise ValueError(f"image and signal share bin {signal}")

    others = power[1:].sum() - power[signal]
    return {
        "sndr_db": 10 * np.log10(power[signal] / others),
        "image_dbc": 10 * np.log10(power[image] / power[signal]),
        "fs2_dbc": 10 * np.log10(power[n // 2] / power[signal]),
        "signal_bin": signal,
    }


def sfdr_dbc(x, cycles):
    power, signal = _power(x, cycles, even=False)
    spurs = power.copy()
    spurs[[0, signal]] = 0
    return 10 * np.log10(power[signal] / spurs.max())
