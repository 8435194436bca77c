#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure_supply.py    Pin currents and VDD ripple
# ----------------------------------------------------------------------------

import numpy as np

from measure_data import MeasureError, crossings, require_rising, require_samples


# ============================================================================
# Pin currents
# ============================================================================

def window_mean(time, values, start, stop):
    """Trapezoidal mean of VALUES from START to STOP seconds, interpolated at both ends."""
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside],
                                    [np.interp(stop, time, values)]))
    area = np.sum(np.diff(window_time) * (window_values[1:] + window_values[:-1]) / 2)
    return float(area / (stop - start))


def late_average(time, current, what):
    """Trapezoidal mean over the second half of the time span."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    require_samples(time, current)
    require_rising(f"{what} time", time)

    return window_mean(time, current, (time[0] + time[-1]) / 2, time[-1])


def currents(low, high, vbat_pin):
    """Mean VDD and VBAT pin currents, in nA.

    Each argument is a (time, current) pair with the current in amperes,
    positive when drawn by the detector from the pin. The VDD figure is the
    larger of the low and high VBAT cases.
    """
    idd_low = late_average(*low, "idd_low") * 1e9
    idd_high = late_average(*high, "idd_high") * 1e9
    ivbat = late_average(*vbat_pin, "ivbat") * 1e9
    return {"idd_na": max(idd_low, idd_high),
            "ivbat_na": ivbat,
            "idd_low_na": idd_low,
            "idd_high_na": idd_high}


def unpowered(time, ivdd, ivbat):
    """Mean pin currents with VDD off, in nA.

    ivdd is positive when the detector drives current out of its VDD pin into
    the supply, ivbat when it draws current from VBAT.
    """
    return {"ivdd_na": late_average(time, ivdd, "ivdd") * 1e9,
            "ivbat_na": late_average(time, ivbat, "ivbat") * 1e9}


# ============================================================================
# Supply ripple
# ============================================================================

def ripple_side(time, vdd, vout, vfvs, quiet, stop, above):
    """VOUT errors and VFVS disturbance of one detector under one burst of
    VDD ripple.

    The burst runs from QUIET to STOP seconds. VBAT lies above the
    detector's threshold when ABOVE is true, so VOUT must be high from the
    first sample on, and low otherwise; a start at the wrong level and every
    crossing of VDD/2 count one error each. VFVS is judged within the burst:
    its peak-to-peak swing, and the shift of its mean over the burst's second
    half from its mean over the second half of the quiet start, in mV.
    """
    time, vdd, vout, vfvs = (np.asarray(wave, dtype=float) for wave in (time, vdd, vout, vfvs))
    require_samples(time, vdd, vout, vfvs)
    require_rising("time", time)
    if not time[0] < quiet < stop:
        raise MeasureError("the burst must start after the first sample and end after it starts")
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"run ends at {time[-1]:.6g} s, before the burst ends at {stop:.6g} s")

    high = vout[0] > vdd[0] / 2
    errors = int(high != bool(above) or vout[0] == vdd[0] / 2)
    errors += len(crossings(vout - vdd / 2, 0.0)[0])

    inside = (time >= quiet) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("fewer than two samples in the burst")
    before = window_mean(time, vfvs, quiet / 2, quiet)
    during = window_mean(time, vfvs, (quiet + stop) / 2, stop)
    return {"vout_errors": errors,
            "vfvs_pp_mv": float((vfvs[inside].max() - vfvs[inside].min()) * 1e3),
            "vfvs_shift_mv": float((during - before) * 1e3)}


def ripple_sides(sides):
    """One burst's figures over the detectors of both sides: the errors
    summed, the largest swing and the largest shift in size."""
    if not sides:
        raise MeasureError("no detector given")
    return {"vout_errors": sum(side["vout_errors"] for side in sides),
            "vfvs_pp_mv": max(side["vfvs_pp_mv"] for side in sides),
            "vfvs_shift_mv": max((side["vfvs_shift_mv"] for side in sides), key=abs)}


def ripple(time, vdd, vout_low, vout_high, vfvs_low, vfvs_high, quiet, stop):
    """ripple_side of the detector below (VBAT under its threshold) and the
    one above, on one time base, joined by ripple_sides."""
    return ripple_sides([ripple_side(time, vdd, vout_low, vfvs_low, quiet, stop, above=False),
                         ripple_side(time, vdd, vout_high, vfvs_high, quiet, stop, above=True)])


def ripple_bursts(results):
    """Figures of each named burst, with the totals over all of them: the
    error count summed, the largest swing and the largest shift in size."""
    if not results:
        raise MeasureError("no burst given")
    figures = {}
    for name, burst in results.items():
        figures[f"vout_errors_{name}"] = burst["vout_errors"]
        figures[f"vfvs_pp_{name}_mv"] = burst["vfvs_pp_mv"]
        figures[f"vfvs_shift_{name}_mv"] = burst["vfvs_shift_mv"]
    figures["vout_errors"] = sum(burst["vout_errors"] for burst in results.values())
    figures["vfvs_pp_mv"] = max(burst["vfvs_pp_mv"] for burst in results.values())
    figures["vfvs_shift_mv"] = max((burst["vfvs_shift_mv"] for burst in results.values()), key=abs)
    return figures
