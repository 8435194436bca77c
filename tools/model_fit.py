#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_fit.py    Detector model parameters from block runs
# ----------------------------------------------------------------------------

import math

import numpy as np


class FitError(Exception):
    pass


# ============================================================================
# Codes
# ============================================================================

VREF = 0.6
CENTRE = 0.3
COMPARED = [(i, i - 1) for i in range(1, 9)]
RANGES = {"high": 9.0, "low": 4.5}

# divider fit windows, VBAT in V, around the compared thresholds
WINDOWS = {"high": (1.2, 4.3), "low": (0.6, 2.2)}


def code_value(coarse, fine):
    """VFVS / VREF of code (i, j) as the specification writes it."""
    return (coarse + 2 - fine / 8.0) / 12.0


def decode(number):
    """Code number n = 8*(i-1) + 8 - j of the step sweep, as (i, j)."""
    number = int(round(number))
    if not 1 <= number <= 64:
        raise FitError(f"code number {number} outside 1 to 64")
    coarse = (number - 1) // 8 + 1
    return coarse, 7 - (number - 1 - 8 * (coarse - 1))


def ideal_threshold(coarse, fine, range_name):
    return RANGES[range_name] * code_value(coarse, fine) * VREF


def label(coarse, fine, range_name):
    return f"{coarse}{fine}{range_name[0]}"


def finite(name, *arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise FitError(f"{name}: columns of unequal length")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: non-finite value")
    return arrays


# ============================================================================
# FVS reference: gain and offset over the codes
# ============================================================================

def fit_fvs(numbers, vfvs, vref):
    """Least-squares VFVS = gain * code * VREF + offset over the swept codes.

    VREF is the pin voltage of each point. Every code 1 to 64 must be there
    exactly once.
    """
    numbers, vfvs, vref = finite("vfvs", numbers, vfvs, vref)
    codes = sorted(int(round(number)) for number in numbers)
    if codes != list(range(1, 65)):
        raise FitError("vfvs: codes must be exactly 1 to 64, each once")

    values = np.array([code_value(*decode(number)) for number in numbers])
    matrix = np.column_stack([values * vref, np.ones_like(values)])
    (gain, offset), *_ = np.linalg.lstsq(matrix, vfvs, rcond=None)
    residual = vfvs - matrix @ np.array([gain, offset])
    return {"fvs_gain": float(gain), "fvs_offset": float(offset),
            "fvs_residual_mv": float(np.abs(residual).max() * 1e3)}


def vref_load(vref_pin, vref_source=VREF, source_resistance=10e3):
    """String resistance seen at the VREF pin, from the drop across the source."""
    drop = vref_source - float(np.mean(vref_pin))
    if not drop > 0:
        raise FitError(f"vref: no drop across the source ({drop:g} V)")
    return float(np.mean(vref_pin)) / (drop / source_resistance)


# ============================================================================
# Divider: ratio, voltage coefficient and tap leakage for each range
# ============================================================================

def fit_divider(vbat, tap, current, window):
    """Fit tap = ratio * vbat * (1 + vcoef * vbat) - leak * ratio * (1 - ratio) * total
    over the VBAT window, with total the string resistance from the pin current."""
    vbat, tap, current = finite("divider", vbat, tap, current)
    inside = (vbat >= window[0]) & (vbat <= window[1])
    if np.count_nonzero(inside) < 5:
        raise FitError(f"divider: fewer than 5 points between {window[0]} and {window[1]} V")
    vbat, tap, current = vbat[inside], tap[inside], np.abs(current[inside])

    quadratic, ratio, intercept = np.polyfit(vbat, tap, 2)
    if not 0 < ratio < 1:
        raise FitError(f"divider: ratio {ratio:g} outside 0 to 1")
    slope, _ = np.polyfit(vbat, current, 1)
    if not slope > 0:
        raise FitError("divider: pin current does not rise with VBAT")
    total = 1.0 / slope
    return {"ratio": float(ratio), "vcoef": float(quadratic / ratio),
            "leak": float(-intercept / (ratio * (1 - ratio) * total)),
            "total": float(total)}


# ============================================================================
# Comparator: offset and hysteresis against the input level
# ============================================================================

def fit_comparator(levels, rises, falls):
    """Quadratics in (level - 0.3 V) through the offset (mean trip minus level)
    and the hysteresis (rising trip minus falling trip)."""
    levels, rises, falls = finite("comparator", levels, rises, falls)
    if len(levels) < 3:
        raise FitError("comparator: fewer than 3 input levels")
    hysteresis = rises - falls
    if np.any(hysteresis <= 0):
        raise FitError("comparator: rising trip not above falling trip")
    offset = (rises + falls) / 2 - levels
    offsets = np.polyfit(levels - CENTRE, offset, 2)[::-1]
    hysts = np.polyfit(levels - CENTRE, hysteresis, 2)[::-1]
    figures = {f"offset{k}": float(value) for k, value in enumerate(offsets)}
    figures.update({f"hyst{k}": float(value) for k, value in enumerate(hysts)})
    return figures


# ============================================================================
# Trip points of one ramp up and back
# ============================================================================

def crossing(vbat, vout, level, direction):
    """VBAT where VOUT crosses LEVEL once in DIRECTION, by interpolation."""
    above = vout > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise FitError(f"vout never crosses {level:g} V {'rising' if direction > 0 else 'falling'}")
    if len(changes) > 1:
        raise FitError(f"vout crosses {level:g} V {len(changes)} times (chatter)")
    index = changes[0]
    if (vout[index + 1] > vout[index]) != (direction > 0):
        raise FitError("vout crosses in the wrong direction")
    fraction = (level - vout[index]) / (vout[index + 1] - vout[index])
    return float(vbat[index] + fraction * (vbat[index + 1] - vbat[index]))


def trips(time, vbat, vout, vdd, turn):
    """Rising and falling trip of a ramp that rises until TURN and falls after it."""
    time, vbat, vout = finite("ramp", time, vbat, vout)
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise FitError("ramp: time must rise through at least 4 points")
    if not time[0] < turn < time[-1]:
        raise FitError("ramp: turning point outside the run")
    up = time <= turn
    down = time >= turn
    if np.any(np.diff(vbat[up]) < 0) or np.any(np.diff(vbat[down]) > 0):
        raise FitError("ramp: vbat not monotonic on each side of the turn")
    rise = crossing(vbat[up], vout[up], vdd / 2, +1)
    fall = crossing(vbat[down], vout[down], vdd / 2, -1)
    if not rise > fall:
        raise FitError("ramp: rising trip not above falling trip")
    return rise, fall


# ============================================================================
# Threshold predicted from the fitted parameters
# ============================================================================

def predicted_threshold(parameters, coarse, fine, range_name, vref=VREF):
    """VBAT at which the tap meets VFVS plus the comparator offset, the
    midpoint of the model's trips. Without fitted VFVS terms the reference
    is taken as ideal."""
    vfvs = (parameters.get("fvs_gain", 1.0) * code_value(coarse, fine) * vref
            + parameters.get("fvs_offset", 0.0))
    common = vfvs - CENTRE
    offset = sum(parameters[f"offset{k}"] * common ** k for k in range(3))
    ratio = parameters[f"ratio_{range_name}"]
    vcoef = parameters[f"vcoef_{range_name}"]
    shift = parameters[f"leak_{range_name}"] * ratio * (1 - ratio) * parameters["divider_total"]
    vbat = (vfvs + offset + shift) / ratio
    for _ in range(20):
        vbat = (vfvs + offset + shift) / (ratio * (1 + vcoef * vbat))
    if not math.isfinite(vbat) or vbat <= 0:
        raise FitError(f"prediction: no threshold for code ({coarse},{fine}) {range_name}")
    return vbat


# ============================================================================
# Agreement
# ============================================================================

def agreement(model, transistors):
    """Largest |model - transistor| threshold in mV over the same labels."""
    if not transistors:
        raise FitError("agreement: no transistor thresholds")
    if set(model) != set(transistors):
        raise FitError("agreement: model and transistor codes differ")
    errors = {name: (model[name] - transistors[name]) * 1e3 for name in transistors}
    worst = max(errors, key=lambda name: abs(errors[name]))
    if not all(math.isfinite(value) for value in errors.values()):
        raise FitError("agreement: non-finite threshold")
    return errors, worst
