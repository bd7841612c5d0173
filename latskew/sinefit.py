# Sine fit and channel skew

import numpy as np


def fit_sine(t, x, frequency):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if len(t) != len(x) or len(t) < 4:
        raise ValueError("need at least 4 samples with one time each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("samples are not finite")

    # Solve x = a cos + b sin + c
    omega = 2 * np.pi * frequency
    basis = np.column_stack((np.cos(omega * t), np.sin(omega * t), np.ones_like(t)))
    (a, b, c), _, rank, _ = np.linalg.lstsq(basis, x, rcond=None)
    if rank < 3:
        raise ValueError("sample times cannot resolve the tone")
    residual = x - basis @ (a, b, c)
    return {
        "amplitude": np.hypot(a, b),
        "phase": np.arctan2(a, b),
        "offset": c,
        "residual_rms": np.sqrt(np.mean(residual**2)),
        "residual": residual,
    }


def phase_skew(phase_a, phase_b, frequency):
    # Wrap the phase difference into (-pi, pi]
    difference = np.pi - (np.pi - (phase_b - phase_a)) % (2 * np.pi)
    return difference / (2 * np.pi * frequency)


def channel_skew(times_a, x_a, times_b, x_b, frequency):
    phase_a = fit_sine(times_a, x_a, frequency)["phase"]
    phase_b = fit_sine(times_b, x_b, frequency)["phase"]
    return phase_skew(phase_a, phase_b, frequency)
