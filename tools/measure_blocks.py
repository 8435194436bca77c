#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure_blocks.py    Comparator delay and divider tap lag
# ----------------------------------------------------------------------------

import numpy as np

from measure_data import (MeasureError, at, crossings, first_crossing, require_rising,
                          require_samples)


# ============================================================================
# Comparator step response
# ============================================================================

OVERDRIVE = 2e-3
OVERDRIVE_TOLERANCE = 20e-6


def ramp_trips(time, drive, out, vdd):
    """Rising and falling trip of a slow up and down ramp of the input, in V.

    OUT must start low, rise once on the way up and fall once on the way
    down, after the summit of the ramp.
    """
    time, drive, out = (np.asarray(values, dtype=float) for values in (time, drive, out))
    require_samples(time, drive, out)
    require_rising("time", time)
    if out[0] >= vdd / 2:
        raise MeasureError("ramp: out is not low at the start")

    summit = int(np.argmax(drive))
    if summit == 0 or summit == len(drive) - 1:
        raise MeasureError("ramp: the input does not rise and fall")
    index, fraction, sense = crossings(out, vdd / 2)
    rising = index[sense > 0]
    falling = index[sense < 0]
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"ramp: out crosses vdd/2 {len(rising)} times up and "
                           f"{len(falling)} times down, once each expected")
    if not rising[0] < summit <= falling[0]:
        raise MeasureError("ramp: out does not rise before the summit and fall after it")
    up = at(drive, rising[0], fraction[sense > 0][0])
    down = at(drive, falling[0], fraction[sense < 0][0])
    return float(up), float(down)


def comp_delay(trip_rise, trip_fall, time, drive, out, vdd):
    """Worse response of OUT to two input steps that end OVERDRIVE past the trips, in us.

    The input starts below the rising trip, steps to its highest level and then
    to its last one, and each delay runs from the input's crossing of the
    midpoint of its step to OUT's crossing of VDD/2 in the expected sense.
    OUT must settle high before the second step.
    """
    time, drive, out = (np.asarray(values, dtype=float) for values in (time, drive, out))
    require_samples(time, drive, out)
    require_rising("time", time)
    if out[0] >= vdd / 2:
        raise MeasureError("step: out is not low at the start")

    start, high, low = drive[0], float(np.max(drive)), drive[-1]
    for name, level, target in (("high", high, trip_rise + OVERDRIVE),
                                ("low", low, trip_fall - OVERDRIVE)):
        if abs(level - target) > OVERDRIVE_TOLERANCE:
            raise MeasureError(f"step: {name} level {level * 1e3:.4f} mV, "
                               f"expected {target * 1e3:.4f} mV")
    if not start < trip_rise:
        raise MeasureError("step: the input does not start below the rising trip")

    step_rise = first_crossing(time, drive, (start + high) / 2, +1, time[0], "step input")
    end_rise = first_crossing(time, out, vdd / 2, +1, step_rise, "out")
    step_fall = first_crossing(time, drive, (high + low) / 2, -1, step_rise, "step input")
    if end_rise >= step_fall:
        raise MeasureError("step: out has not risen before the second step")
    end_fall = first_crossing(time, out, vdd / 2, -1, step_fall, "out")

    rise = (end_rise - step_rise) * 1e6
    fall = (end_fall - step_fall) * 1e6
    return {"delay_us": max(rise, fall), "rise_us": rise, "fall_us": fall,
            "trip_rise_mv": trip_rise * 1e3, "trip_fall_mv": trip_fall * 1e3}


# ============================================================================
# Divider tap lag
# ============================================================================

LAG_RANGES = ("high", "low")


def tap_lag(time, vbat, tap, ratio, level, name):
    """Delay of TAP behind VBAT x RATIO through LEVEL on a rising ramp, in us.

    Both must start below the level. The first upward crossing of each
    counts, and a tap that leads its static value is an error.
    """
    time, vbat, tap = (np.asarray(values, dtype=float) for values in (time, vbat, tap))
    require_samples(time, vbat, tap)
    require_rising("time", time)
    if not 0 < ratio < 1:
        raise MeasureError(f"{name}: ratio {ratio:.6g} is not between 0 and 1")
    if vbat[0] * ratio >= level or tap[0] >= level:
        raise MeasureError(f"{name}: starts at or above {level:.6g} V")

    ideal = first_crossing(time, vbat * ratio, level, +1, time[0], f"{name}: vbat x ratio")
    actual = first_crossing(time, tap, level, +1, time[0], f"{name}: tap")
    if actual <= ideal:
        raise MeasureError(f"{name}: tap crosses {(ideal - actual) * 1e6:.4g} us "
                           f"before vbat x ratio")
    return (actual - ideal) * 1e6


def lag(ranges):
    """Worse tap lag over RANGES, a dict of range name to (time, vbat, tap,
    ratio, level), in us."""
    if not ranges:
        raise MeasureError("no range given")
    figures = {f"lag_{name}_us": tap_lag(*waves, name) for name, waves in ranges.items()}
    return {"lag_us": max(figures.values()), **figures}
