#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure_threshold.py    Trip points, VOUT delay and the setting sweeps
# ----------------------------------------------------------------------------

import numpy as np

from measure_data import (MeasureError, at, crossings, first_crossing, require_rising,
                          require_samples)


# ============================================================================
# Trip points
# ============================================================================

def trip(vbat, vout, vdd, direction):
    """VBAT where VOUT crosses VDD/2 once, in the given direction, in a DC sweep."""
    vbat = np.asarray(vbat, dtype=float)
    vout = np.asarray(vout, dtype=float)
    require_samples(vbat, vout)
    sweep = "up" if direction > 0 else "down"
    if len(vbat) < 2 or np.any(np.diff(vbat) * direction <= 0):
        raise MeasureError(f"{sweep} sweep: vbat must be strictly "
                           f"{'ascending' if direction > 0 else 'descending'}")

    index, fraction, sense = crossings(vout, vdd / 2)
    if len(index) == 0:
        raise MeasureError(f"{sweep} sweep: vout never crosses vdd/2")
    if len(index) > 1:
        raise MeasureError(f"{sweep} sweep: vout crosses vdd/2 {len(index)} times (chatter)")
    if sense[0] != direction:
        raise MeasureError(f"{sweep} sweep: vout crosses vdd/2 in the wrong direction")
    return float(at(vbat, index[0], fraction[0]))


def threshold(up_vbat, up_vout, down_vbat, down_vout, vdd):
    """Mean trip point and hysteresis from an up and a down DC sweep, in mV."""
    rise = trip(up_vbat, up_vout, vdd, +1)
    fall = trip(down_vbat, down_vout, vdd, -1)
    return {"thr_mv": (rise + fall) / 2 * 1e3, "hyst_mv": (rise - fall) * 1e3}


# ============================================================================
# Ramp response
# ============================================================================

def delay(trip_rise, trip_fall, time, vbat, vout, vdd):
    """Response of VOUT to a VBAT ramp through the DC trip points, in us.

    The rising delay runs from the first upward VBAT crossing of the rising
    trip to the next upward VOUT crossing of VDD/2. The falling delay runs
    from the first downward VBAT crossing of the falling trip after the VBAT
    peak to the next downward VOUT crossing. VOUT must start low, so a
    detector that is not settled before the ramp is an error.
    """
    time = np.asarray(time, dtype=float)
    vbat = np.asarray(vbat, dtype=float)
    vout = np.asarray(vout, dtype=float)
    require_samples(time, vbat, vout)
    require_rising("time", time)
    if vout[0] >= vdd / 2:
        raise MeasureError("vout is not low at the start of the ramp")

    start_rise = first_crossing(time, vbat, trip_rise, +1, time[0], "vbat")
    end_rise = first_crossing(time, vout, vdd / 2, +1, start_rise, "vout")

    summit = time[int(np.argmax(vbat))]
    start_fall = first_crossing(time, vbat, trip_fall, -1, summit, "vbat")
    end_fall = first_crossing(time, vout, vdd / 2, -1, start_fall, "vout")

    return {"rise_us": (end_rise - start_rise) * 1e6,
            "fall_us": (end_fall - start_fall) * 1e6,
            "trip_rise_mv": trip_rise * 1e3,
            "trip_fall_mv": trip_fall * 1e3}


# ============================================================================
# Setting sweeps
# ============================================================================

def detect(expect, vout, vdd, rows=256):
    """Count rows where VOUT above VDD/2 disagrees with the expected level."""
    expect = np.asarray(expect, dtype=float)
    vout = np.asarray(vout, dtype=float)
    require_samples(expect, vout)
    if len(expect) != rows:
        raise MeasureError(f"{len(expect)} rows checked, {rows} expected")
    if np.any((expect != 0) & (expect != 1)):
        raise MeasureError("expect column holds a value other than 0 or 1")

    wrong = (vout > vdd / 2) != (expect == 1)
    return {"errors": int(wrong.sum()), "checked": int(len(expect))}


# Ideal trip and step of each sweep setting, in V
SWEEP_SETTINGS = {
    "h17": (0.95625,  0.05625),
    "h80": (4.5,      0.05625),
    "l17": (0.478125, 0.028125),
    "l80": (2.25,     0.028125),
}
SWEEP_PEAK_MIN = 4.9
SWEEP_TOLERANCE_STEPS = 2


def sweep_errors(time, vbat, vout, vdd, ideal, step):
    """Wrong VOUT edges over one VBAT ramp up to 5 V and back.

    Each missing or extra edge counts one error, as does a rising or falling
    edge outside the ideal trip +- 2 steps (or absent), and a low VOUT at the
    VBAT peak.
    """
    time = np.asarray(time, dtype=float)
    vbat = np.asarray(vbat, dtype=float)
    vout = np.asarray(vout, dtype=float)
    require_samples(time, vbat, vout)
    require_rising("time", time)
    top = int(np.argmax(vbat))
    if vbat[top] < SWEEP_PEAK_MIN:
        raise MeasureError(f"vbat peaks at {vbat[top]:.6g} V, below {SWEEP_PEAK_MIN} V")

    level = vdd / 2
    index, fraction, sense = crossings(vout, level)
    edge_vbat = at(vbat, index, fraction)
    margin = SWEEP_TOLERANCE_STEPS * step

    errors = 0
    for direction in (+1, -1):
        edges = edge_vbat[sense == direction]
        errors += abs(len(edges) - 1)
        if len(edges) == 0 or np.any(np.abs(edges - ideal) > margin):
            errors += 1
    if vout[top] <= level:
        errors += 1
    return errors
