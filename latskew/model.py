# Parameters of the real-number model from block simulations

import math
import os
import re

import numpy as np
from scipy.optimize import least_squares

from latskew.simulation import BENCHES, DETECTOR, MODEL_FILES, ROOT, run_logic
from latskew.sinefit import fit_sine, phase_skew
from latskew.waveform import crossings

CODES = 64
HARMONICS = 5


def cell_levels(taps, count=12, margin=0.01):
    """Control voltages for the delay cell's curve, evenly over the taps' span and a little beyond."""
    return list(np.linspace(min(taps) - margin, max(taps) + margin, count))


def fit_taps(taps):
    """The string's taps as v = low + code step, with the largest deviation from that line."""
    taps = np.asarray(taps, dtype=float)
    if len(taps) != CODES or not np.all(np.isfinite(taps)):
        raise ValueError(f"need {CODES} finite tap voltages")
    codes = np.arange(CODES)
    step, low = np.polyfit(codes, taps, 1)
    if step <= 0:
        raise ValueError("the taps do not rise with code")
    return {"tap_low_v": low, "tap_step_v": step, "tap_error_v": float(np.max(np.abs(taps - low - step * codes)))}


BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15


def thermal_voltage(temperature_c):
    """kT/q in volts at a temperature in degrees Celsius."""
    try:
        temperature_c = float(temperature_c)
    except (TypeError, ValueError):
        raise ValueError(f"{temperature_c!r} is not a temperature") from None
    if not -60.0 <= temperature_c <= 200.0:
        raise ValueError(f"{temperature_c} C is not a temperature the kit covers")
    return BOLTZMANN_OVER_CHARGE * (temperature_c + ZERO_CELSIUS)


CHARGE_STEPS = 8


def inversion_charge(drive):
    """The normalized inversion charge q with 2 q + ln q = drive, the EKV charge relation.

    Newton's method runs on ln q from a start above the root, where the relation is convex, so each
    step falls monotonically onto it. model/delay_line.sv takes the same start and number of steps.
    """
    drive = np.asarray(drive, dtype=float)
    log_charge = np.where(drive > 2.0, np.log(np.maximum(drive, 2.0) / 2.0), drive)
    for _ in range(CHARGE_STEPS):
        twice = 2.0 * np.exp(log_charge)
        log_charge = log_charge - (twice + log_charge - drive) / (twice + 1.0)
    return np.exp(log_charge)


def trim_conductance(vctrl, threshold_v, slope_factor, thermal_v):
    """The trimmed device's conductance near zero drain voltage over its beta, in volts.

    It is 2 n U_T q: vctrl - V_T in strong inversion and 2 n U_T exp((vctrl - V_T) / (n U_T)) in weak.
    """
    return 2.0 * slope_factor * thermal_v * inversion_charge((np.asarray(vctrl, dtype=float) - threshold_v) / (slope_factor * thermal_v))


def cell_delay(vctrl, fixed_s, starved_s, trim_per_v, threshold_v, slope_factor, thermal_v):
    """Delay of the clock path against vctrl: a fixed part plus the starved edge, which goes as 1 / (G_S + G_W).

    trim_per_v is the trimmed device's beta over the fixed device's conductance, and threshold_v
    includes the tail's own voltage during the edge.
    """
    return fixed_s + starved_s / (1.0 + trim_per_v * trim_conductance(vctrl, threshold_v, slope_factor, thermal_v))


CELL_NAMES = ("fixed_s", "starved_s", "trim_per_v", "threshold_v")
CELL_BOUNDS = {"trim_per_v": (1e-3, 100.0), "threshold_v": (-0.5, 1.5)}

# Slope factor of the sg13_lv NMOS at 144 um / 1 um, from the charge relation fitted to the trimmed
# device's DC conductance at 2 mV from 0 to 0.65 V (1.217, 1.228 and 1.224 at slow_cold, typical and
# fast_hot). It is held, because where the taps lie above the knee the delay cannot tell it from V_T and k.
SLOPE_FACTOR = 1.22


def fit_cell(vctrl, delays, temperature_c=None):
    """Parameters of cell_delay that fit delays measured at several control voltages at one temperature.

    Without a temperature the corner's own is taken from SIGNOFF_TEMP, as sign-off sets it for a bench.
    """
    if temperature_c is None:
        if not os.environ.get("SIGNOFF_TEMP"):
            raise ValueError("no temperature given and SIGNOFF_TEMP is not set")
        temperature_c = os.environ["SIGNOFF_TEMP"]
    vctrl = np.asarray(vctrl, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != delays.shape or len(vctrl) < len(CELL_NAMES) + 2:
        raise ValueError(f"need at least {len(CELL_NAMES) + 2} control voltages with one delay each")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(delays))):
        raise ValueError("control voltages or delays are not finite")
    order = np.argsort(vctrl)
    if np.any(np.diff(vctrl[order]) <= 0) or np.any(np.diff(delays[order]) >= 0):
        raise ValueError("the delay does not fall as vctrl rises")
    thermal_v = thermal_voltage(temperature_c)

    # Fit in picoseconds and volts from several thresholds, and keep the best
    span = (delays.max() - delays.min()) * 1e12
    lower = (0.0, 0.0, *(CELL_BOUNDS[name][0] for name in CELL_NAMES[2:]))
    upper = (np.inf, np.inf, *(CELL_BOUNDS[name][1] for name in CELL_NAMES[2:]))

    def residual(values):
        fixed, starved, trim, threshold = values
        return (cell_delay(vctrl, fixed * 1e-12, starved * 1e-12, trim, threshold, SLOPE_FACTOR, thermal_v) - delays) * 1e12

    best = None
    for threshold in np.linspace(vctrl.min() - 0.3, vctrl.max(), 8):
        for trim in (0.5, 2.0, 8.0):
            start = (delays.min() * 1e12 - span, 3.0 * span, trim, threshold)
            found = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=20000, xtol=1e-14, ftol=1e-14)
            if found.success and (best is None or found.cost < best.cost):
                best = found
    if best is None:
        raise ValueError("the delay fit did not converge from any start")
    fixed, starved, trim, threshold = best.x
    return {"fixed_s": fixed * 1e-12, "starved_s": starved * 1e-12, "trim_per_v": trim, "threshold_v": threshold,
            "slope_factor": SLOPE_FACTOR, "thermal_v": thermal_v, "fit_error_s": float(np.max(np.abs(best.fun))) * 1e-12}


def late_track(time, gate, start=20e-9, settle=0.25e-9, margin=0.02e-9):
    """The times while a switch tracks, from settle after its gate rises to margin before it falls.

    By then the step from the channel's last held sample has settled, so the capacitor follows the
    input through the switch's bandwidth alone.
    """
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    level = (np.max(gate) + np.min(gate)) / 2
    ons = crossings(time, gate, level, "rise")
    offs = crossings(time, gate, level, "fall")
    chosen = np.zeros(len(time), dtype=bool)
    windows = 0
    for on in ons[ons > start]:
        later = offs[offs > on]
        if len(later) and later[0] - margin > on + settle:
            chosen |= (time > on + settle) & (time < later[0] - margin)
            windows += 1
    if windows < 8:
        raise ValueError(f"the switch tracks {windows} times after the start, fewer than 8")
    return chosen


def bandwidth_from_track(time, capacitor, source, gate, frequency):
    """First-order bandwidth of a channel from the phase by which its capacitor lags the input while tracking."""
    time, capacitor, source = (np.asarray(values, dtype=float) for values in (time, capacitor, source))
    chosen = late_track(time, gate)
    fit_cap = fit_sine(time[chosen], capacitor[chosen], frequency, HARMONICS)
    fit_source = fit_sine(time[chosen], source[chosen], frequency, HARMONICS)
    lag = (fit_source["phase"] - fit_cap["phase"] + np.pi) % (2 * np.pi) - np.pi
    if not 0 < lag < np.pi / 2:
        raise ValueError(f"the capacitor's phase lag of {lag:.4g} rad is not that of a first-order low pass")
    return frequency / math.tan(lag)


LINE_PARAMETERS = {"TAP_LOW_V": "tap_low_v", "TAP_STEP_V": "tap_step_v", "FIXED_S": "fixed_s", "STARVED_S": "starved_s",
                   "TRIM_PER_V": "trim_per_v", "THRESHOLD_V": "threshold_v", "SLOPE_FACTOR": "slope_factor",
                   "THERMAL_V": "thermal_v"}


def delay_model(fitted, folder, tag="model"):
    """{code: delay} of the SystemVerilog delay line with the fitted parameters."""
    parameters = {name: float(fitted[key]) for name, key in LINE_PARAMETERS.items()}
    lines = run_logic("delay_line_bench", [BENCHES / "delay_line_bench.sv", ROOT / "model" / "delay_line.sv"], parameters, folder, tag)
    delays = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0].isdigit():
            delays[int(fields[0])] = float(fields[1])
    if sorted(delays) != list(range(CODES)):
        raise ValueError(f"the delay-line model printed {len(delays)} of {CODES} codes")
    return delays


def channel_model(interleaved, track, frequency, amplitude_v, period=2e-9):
    """Gain, offset, bandwidth and sampling instant of each channel from a whole-circuit run.

    The fits carry the tone's harmonics, so a record of any length serves. interleaved holds the held
    differential samples, A first; track holds the run's time, each channel's capacitor difference and
    switch gate, and the input difference. Channel A's instant is the
    reference, and B's instant carries the measured skew with the two bandwidths' lags taken out.
    """
    nominal = np.arange(len(interleaved) // 2) * period
    channels = {}
    for name, times, held in (("a", nominal, interleaved[0::2]), ("b", nominal + period / 2, interleaved[1::2])):
        fit = fit_sine(times, held, frequency, HARMONICS)
        bandwidth = bandwidth_from_track(track["time"], track[f"cap_{name}"], track["input"], track[f"gate_{name}"], frequency)
        ratio = frequency / bandwidth
        channels[name] = {"fit": fit, "bandwidth_hz": bandwidth, "lag_rad": math.atan(ratio),
                          "gain": fit["amplitude"] * math.sqrt(1 + ratio**2) / amplitude_v, "offset_v": fit["offset"]}
    skew = phase_skew(channels["a"]["fit"]["phase"], channels["b"]["fit"]["phase"], frequency)
    omega = 2 * math.pi * frequency
    return {
        "gain_a": channels["a"]["gain"], "gain_b": channels["b"]["gain"],
        "offset_a_v": channels["a"]["offset_v"], "offset_b_v": channels["b"]["offset_v"],
        "bandwidth_a_hz": channels["a"]["bandwidth_hz"], "bandwidth_b_hz": channels["b"]["bandwidth_hz"],
        "instant_a_s": 0.0, "instant_b_s": skew + (channels["b"]["lag_rad"] - channels["a"]["lag_rad"]) / omega,
        "skew_s": skew,
    }


SUB_ADC_NOISE_LSB = 0.5
FULL_SCALE_V = 0.5
FULL_SCALE_MARGIN = 1.05


def loop_parameters(fitted, noise_v, seed, updates):
    """Parameters of model/skew_loop.sv: the fitted line and channels, and the sub-ADC's LSB and noise.

    The sub-ADC spans the held full scale with 5% to spare for the channels' gain and offset, so a
    full-scale tone never clips. A clipped peak biases the detector by about one code. The sub-ADC's
    own 0.5 LSB rms adds to the front end's noise.
    """
    lsb = FULL_SCALE_MARGIN * FULL_SCALE_V * (fitted["gain_a"] + fitted["gain_b"]) / 2 / 256
    parameters = {name: float(fitted[key]) for name, key in LINE_PARAMETERS.items()}
    for name in ("gain_a", "gain_b", "offset_a_v", "offset_b_v", "bandwidth_a_hz", "bandwidth_b_hz", "instant_a_s", "instant_b_s"):
        parameters[name.upper()] = float(fitted[name])
    parameters["LSB_V"] = float(lsb)
    parameters["NOISE_LSB"] = float(math.hypot(SUB_ADC_NOISE_LSB, noise_v / lsb))
    parameters["SEED"] = int(seed)
    parameters["UPDATES"] = int(updates)
    return parameters


def run_loop_record(parameters, folder, tag="model"):
    """Codes after each update of the model's loop from code 32, and the samples it records after them."""
    lines = run_logic("skew_loop", [*MODEL_FILES, DETECTOR], parameters, folder, tag)
    codes = []
    samples = {"a": [], "b": []}
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0] == "update":
            if int(fields[1]) != len(codes) + 1:
                raise ValueError(f"the loop printed update {fields[1]} after {len(codes)}")
            codes.append(int(fields[3]))
        elif len(fields) == 3 and fields[0] == "sample" and fields[1] in samples:
            samples[fields[1]].append(int(fields[2]))
    if len(codes) != parameters["UPDATES"]:
        raise ValueError(f"the loop printed {len(codes)} of {parameters['UPDATES']} updates")
    wanted = parameters.get("RECORD", 0)
    if len(samples["a"]) + len(samples["b"]) != wanted or len(samples["a"]) != len(samples["b"]):
        raise ValueError(f"the loop recorded {len(samples['a'])} and {len(samples['b'])} samples of {wanted}")
    interleaved = np.empty(wanted)
    interleaved[0::2], interleaved[1::2] = samples["a"], samples["b"]
    return {"codes": codes, "samples": interleaved}


def run_loop(parameters, folder, tag="model"):
    """Codes after each update of the model's loop, from code 32."""
    return run_loop_record(parameters, folder, tag)["codes"]


def front_end_noise(log_text):
    """One side's rms noise at the follower output from the noise deck's log."""
    found = re.findall(r"(?m)^onoise_total\s*=\s*(\S+)", log_text)
    if len(found) != 1:
        raise ValueError("the noise deck printed no single onoise_total")
    value = float(found[0])
    if not 0 < value < 0.1:
        raise ValueError(f"onoise_total of {value} V is not a noise voltage")
    return value
