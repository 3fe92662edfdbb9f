#!/usr/bin/env python3
"""Real-number model fits"""

import math

import numpy as np


class FitError(Exception):
    pass


def series(values, name, count=None):
    """Finite floats as an array, of the length given."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} holds a value that is not a number") from None
    if array.ndim != 1:
        raise FitError(f"{name} is not a list of numbers")
    if count is not None and len(array) != count:
        raise FitError(f"{name} has {len(array)} values against {count}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    return array


def least_squares(residuals, start, iterations=200):
    """Levenberg-Marquardt on a residual function, with a Jacobian by differences."""
    values = np.array(start, dtype=float)
    error = residuals(values)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(values)))
        for column in range(len(values)):
            shift = 1e-6 * max(abs(values[column]), 1e-3)
            moved = values.copy()
            moved[column] += shift
            jacobian[:, column] = (residuals(moved) - error) / shift
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e9:
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = values + step
            trial_error = residuals(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                values, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-9)
                improved = True
                break
            damping *= 10
        if not improved or np.max(np.abs(step)) < 1e-12 * (1 + np.max(np.abs(values))):
            break
    return values, error


# Resonance of one band state

def resonance_db(freq_hz, f0_hz, q, peak_db):
    """Gain of one band state, as lna_rf computes it."""
    freq = np.asarray(freq_hz, dtype=float)
    detune = freq / f0_hz - f0_hz / freq
    return peak_db - 10 * np.log10(1 + q ** 2 * detune ** 2)


def fit_resonance(freq_hz, gain_db, window_db=3.0):
    """f0, Q and peak gain over the points within window_db of the highest, and the worst residual there."""
    freq = series(freq_hz, "the frequencies")
    gain = series(gain_db, "the gains", len(freq))
    if len(freq) < 5:
        raise FitError(f"a resonance needs 5 points or more, not {len(freq)}")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("the frequencies are not positive and rising")

    # Take the points around the highest within the window
    top = int(np.argmax(gain))
    if top in (0, len(freq) - 1):
        raise FitError(f"the highest gain lies at the end of the sweep ({freq[top] / 1e9:.4g} GHz), so f0 is outside it")
    low = top
    while low > 0 and gain[low - 1] >= gain[top] - window_db:
        low -= 1
    high = top
    while high < len(freq) - 1 and gain[high + 1] >= gain[top] - window_db:
        high += 1
    if low == 0 or high == len(freq) - 1:
        raise FitError(f"the sweep ends within {window_db} dB of the peak at {freq[top] / 1e9:.4g} GHz")
    window = slice(low, high + 1)
    if high - low + 1 < 5:
        raise FitError(f"only {high - low + 1} points lie within {window_db} dB of the peak")
    freq_fit = freq[window]
    gain_fit = gain[window]

    # Start from the highest point and the width of the window
    width = (freq_fit[-1] - freq_fit[0]) / math.sqrt(10 ** (window_db / 10) - 1)
    start = [math.log(freq[top]), math.log(freq[top] / width), gain[top]]

    def residuals(values):
        return resonance_db(freq_fit, math.exp(values[0]), math.exp(values[1]), values[2]) - gain_fit

    values, error = least_squares(residuals, start)
    return {
        "f0_hz": math.exp(values[0]),
        "q": math.exp(values[1]),
        "peak_db": values[2],
        "residual_db": float(np.max(np.abs(error))),
        "low_hz": freq_fit[0],
        "high_hz": freq_fit[-1],
    }


# Compression

def compression_db(pin_dbm, ip1db_dbm, smoothness):
    """Gain change of the Rapp saturation, as lna_rf computes it: -1 dB at ip1db_dbm."""
    knee = (10 ** (0.1 * smoothness) - 1) ** (1 / smoothness)
    ratio = knee * 10 ** ((np.asarray(pin_dbm, dtype=float) - ip1db_dbm) / 10)
    return -10 / smoothness * np.log10(1 + ratio ** smoothness)


def one_db_point(pin_dbm, gain_db, small_signal_db):
    """Input power where the gain first falls 1 dB below small_signal_db, interpolated."""
    pin = series(pin_dbm, "the input powers")
    gain = series(gain_db, "the gains", len(pin))
    if len(pin) < 2 or np.any(np.diff(pin) <= 0):
        raise FitError("the input powers are not two or more rising values")
    drop = small_signal_db - gain
    past = np.nonzero(drop >= 1)[0]
    if len(past) == 0:
        raise FitError(f"the gain never falls 1 dB below {small_signal_db:.4g} dB up to {pin[-1]:.4g} dBm")
    index = past[0]
    if index == 0:
        raise FitError(f"the gain is already 1 dB down at the first power, {pin[0]:.4g} dBm")
    fraction = (1 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return pin[index - 1] + fraction * (pin[index] - pin[index - 1])


def fit_compression(pin_dbm, gain_db):
    """Small-signal gain, input P1dB and smoothness of a gain sweep, and the worst residual."""
    pin = series(pin_dbm, "the input powers")
    gain = series(gain_db, "the gains", len(pin))
    if len(pin) < 5:
        raise FitError(f"a compression fit needs 5 powers or more, not {len(pin)}")
    small_signal = float(np.mean(gain[:2]))
    start_p1db = one_db_point(pin, gain, small_signal)

    # Keep the smoothness between 0.3 and 20 through a bounded variable
    def smoothness_of(value):
        return 0.3 + 19.7 / (1 + math.exp(-value))

    def residuals(values):
        return values[0] + compression_db(pin, values[1], smoothness_of(values[2])) - gain

    values, error = least_squares(residuals, [small_signal, start_p1db, math.log(1.7 / 17.99)])
    return {
        "small_signal_db": values[0],
        "ip1db_dbm": values[1],
        "smoothness": smoothness_of(values[2]),
        "residual_db": float(np.max(np.abs(error))),
    }


# Detector

def detector_v(pout_dbm, quiet_v, square_v_per_mw, saturation_v):
    """Detector level, as lna_detector computes it."""
    power_mw = 10 ** (np.asarray(pout_dbm, dtype=float) / 10)
    return quiet_v - saturation_v * np.tanh(square_v_per_mw * power_mw / saturation_v)


def fit_detector(pout_dbm, level_v, quiet_v):
    """Square-law scale and saturation about a measured quiet level, and the worst residual in volts."""
    pout = series(pout_dbm, "the output powers")
    level = series(level_v, "the detector levels", len(pout))
    quiet = float(series([quiet_v], "the quiet level")[0])
    if len(pout) < 4:
        raise FitError(f"a detector fit needs 4 levels or more, not {len(pout)}")
    order = np.argsort(pout)
    pout, level = pout[order], level[order]
    drop = quiet - level
    if drop[0] <= 0 or drop[-1] <= drop[0]:
        raise FitError("the detector level does not fall below its quiet level as the power rises")

    # Start from the lowest power's drop and the largest drop
    power_mw = 10 ** (pout / 10)
    start = [math.log(drop[0] / power_mw[0]), math.log(1.05 * drop[-1])]

    def residuals(values):
        return detector_v(pout, quiet, math.exp(values[0]), math.exp(values[1])) - level

    values, error = least_squares(residuals, start)
    return {
        "quiet_v": quiet,
        "square_v_per_mw": math.exp(values[0]),
        "saturation_v": math.exp(values[1]),
        "residual_v": float(np.max(np.abs(error))),
    }


# Compare path

def compare_offset_v(offset_mv, offset_swapped_mv):
    """Offset that the model adds to the first decision and takes from the exchanged one.

    The offset bench gives the threshold of det against the held level for each order of the inputs. The
    model's thresholds are +offset and -offset, so their half difference is the offset."""
    first = float(series([offset_mv], "the offset")[0])
    swapped = float(series([offset_swapped_mv], "the exchanged offset")[0])
    return (first - swapped) / 2000


# Parameter file

def parameters_text(states, compression, detector, compare):
    """lna_parameters.svh: assignments inside lna_model's initial block."""
    lines = []
    for band in (0, 1):
        for code in range(8):
            if (band, code) not in states:
                raise FitError(f"no fit of band {band} code {code}")
            state = states[(band, code)]
            lines += [f"    rf.f0_hz[{band}][{code}] = {state['f0_hz']:.6e};",
                      f"    rf.q[{band}][{code}] = {state['q']:.6g};",
                      f"    rf.peak_db[{band}][{code}] = {state['peak_db']:.6g};"]
    named = [("rf.ip1db_dbm", compression, "ip1db_dbm"), ("rf.smoothness", compression, "smoothness"),
             ("detector.quiet_v", detector, "quiet_v"), ("detector.square_v_per_mw", detector, "square_v_per_mw"),
             ("detector.saturation_v", detector, "saturation_v"), ("detector.tau_ns", detector, "tau_ns"),
             ("compare.vref_v", compare, "vref_v"), ("compare.offset_v", compare, "offset_v"),
             ("compare.unresolved_v", compare, "unresolved_v"), ("compare.decision_ns", compare, "decision_ns"),
             ("compare.check_step_v", compare, "check_step_v")]
    for target, source, key in named:
        if key not in source:
            raise FitError(f"no value for {target}")
        value = float(series([source[key]], target)[0])
        # Refuse a step that does not lower x, since the check would then find a tone in every band
        if key == "check_step_v" and value <= 0:
            raise FitError(f"{target} is {value:.6g} V; the check must lower x by a positive step")
        lines.append(f"    {target} = {value:.6g};")
    return "\n".join(lines) + "\n"
