# Sine fit and channel skew

import numpy as np


def fit_sine(t, x, frequency, harmonics=1):
    """Fundamental of a tone at a known frequency, with its harmonics up to the given order fitted beside it.

    Fitting the harmonics too keeps their leakage out of the fundamental on a record that holds no
    whole number of their periods.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    columns = 2 * harmonics + 1
    if len(t) != len(x) or len(t) < max(4, columns + 1):
        raise ValueError(f"need at least {max(4, columns + 1)} samples with one time each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("samples are not finite")

    # Solve x = a cos + b sin + c, with the harmonics' terms after them
    omega = 2 * np.pi * frequency
    terms = [np.cos(omega * t), np.sin(omega * t), np.ones_like(t)]
    for order in range(2, harmonics + 1):
        terms += [np.cos(order * omega * t), np.sin(order * omega * t)]
    basis = np.column_stack(terms)
    solution, _, rank, _ = np.linalg.lstsq(basis, x, rcond=None)
    if rank < columns:
        raise ValueError("sample times cannot resolve the tone")
    a, b, c = solution[:3]
    residual = x - basis @ solution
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
