#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py    Bench figures from ngspice data files
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ============================================================================
# Data files
# ============================================================================

def read_table(path):
    """Read an ngspice wrdata file (wr_vecnames, wr_singlescale) into columns.

    The first line holds the vector names, the first of them the scale.
    Every other non-blank line must hold exactly one finite number per name.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: no header line")
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header {names}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(rows, dtype=float)
    return {name: table[:, column] for column, name in enumerate(names)}


def column(table, name, path="table"):
    """Column NAME, or v(NAME) as ngspice names an unrenamed node voltage."""
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasureError(f"{path}: no column '{name}' (has {', '.join(table)})")


def load(directory, filename, names):
    path = os.path.join(directory, filename)
    table = read_table(path)
    return [column(table, name, path) for name in names]


# ============================================================================
# Signal helpers
# ============================================================================

def crossings(y, level):
    """Sample index, fraction and direction (+1 up, -1 down) of each crossing.

    A sample exactly at the level counts as below it.
    """
    above = y > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    direction = np.where(above[index + 1], 1, -1)
    return index, fraction, direction


def at(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def require_rising(name, values):
    if len(values) < 2 or np.any(np.diff(values) < 0) or values[-1] <= values[0]:
        raise MeasureError(f"{name} is not an increasing scale")


def require_samples(*arrays):
    if len({len(array) for array in arrays}) != 1:
        raise MeasureError("arrays differ in length")
    if len(arrays[0]) == 0:
        raise MeasureError("no samples")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("non-finite sample")


# ============================================================================
# Measurements
# ============================================================================

# The ideal uses the bench's VREF source. The pin sits about 0.2 mV lower,
# because the string draws 20 nA through the 10 kOhm source resistance.
VREF = 0.6


def ideal_vfvs(code):
    """Ideal VFVS of code number n = 8(i-1) + 8 - j, in V."""
    code = np.asarray(code, dtype=float)
    coarse = np.floor((code - 1) / 8) + 1
    fine = 7 - (code - 1 - 8 * (coarse - 1))
    return (coarse + 2 - fine / 8) / 12 * VREF


def code_order(code, vfvs):
    """Codes and VFVS as arrays, with the order that sorts codes 1 to 64."""
    code = np.asarray(code, dtype=float)
    vfvs = np.asarray(vfvs, dtype=float)
    require_samples(code, vfvs)
    if np.any(code != np.round(code)):
        raise MeasureError("code column holds a non-integer")
    order = np.argsort(code, kind="stable")
    if not np.array_equal(code[order], np.arange(1, 65)):
        raise MeasureError("codes must be exactly 1 to 64, each once")
    return code, vfvs, order


def steps(code, vfvs):
    """Smallest and largest VFVS step over codes 1 to 64, and the largest
    distance from the ideal VFVS, in mV."""
    code, vfvs, order = code_order(code, vfvs)

    step = np.diff(vfvs[order]) * 1e3
    error = np.abs(vfvs - ideal_vfvs(code)) * 1e3
    return {"step_min_mv": float(step.min()),
            "step_max_mv": float(step.max()),
            "vfvs_error_mv": float(error.max())}


# Ideal VFVS step between neighbouring codes, in V
STEP = VREF / 96


def step_error(code, vfvs):
    """Largest distance of a VFVS step from the ideal 6.25 mV over the 63
    steps of codes 1 to 64, in mV."""
    code, vfvs, order = code_order(code, vfvs)

    step = np.diff(vfvs[order])
    error = np.abs(step - STEP) * 1e3
    return {"step_error_mv": float(error.max()),
            "step_min_mv": float(step.min() * 1e3),
            "step_max_mv": float(step.max() * 1e3)}


def converged(log_text):
    """Refuse a simulation log in which an operating point fell back to a
    transient op, whose result is not a DC solution."""
    if "Transient op started" in log_text:
        raise MeasureError("an operating point fell back to a transient op")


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


def first_crossing(time, values, level, direction, start, what):
    index, fraction, sense = crossings(values, level)
    moment = at(time, index, fraction)
    chosen = moment[(sense == direction) & (moment >= start)]
    if len(chosen) == 0:
        word = "upward" if direction > 0 else "downward"
        raise MeasureError(f"{what} never crosses {level:.6g} V {word} after {start:.6g} s")
    return float(chosen[0])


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


def peak(time, vout, start=None, stop=None, name="vout_max_v"):
    """Largest VOUT sample between START and STOP seconds, in V."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    require_samples(time, vout)
    require_rising("time", time)

    inside = np.ones(len(time), dtype=bool)
    if start is not None:
        inside &= time >= start
    if stop is not None:
        inside &= time <= stop
    if not inside.any():
        raise MeasureError(f"no sample between {start} s and {stop} s")
    return {name: float(vout[inside].max())}


def ready(time, vout, ramp_end, vdd):
    """Time from the end of the VDD ramp until VOUT is valid, in ms.

    VOUT is valid from its last upward crossing of VDD/2 onwards, and a
    waveform that ends below VDD/2 is never ready (an error). A crossing at
    or before the ramp end means VOUT is already valid when the ramp ends, so
    the figure is 0 and never negative. A waveform that starts above VDD/2
    and stays there counts as crossing at its first sample.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    require_samples(time, vout)
    require_rising("time", time)
    if time[-1] <= ramp_end:
        raise MeasureError(f"waveform ends at {time[-1]:.6g} s, before the ramp end")

    level = vdd / 2
    if vout[-1] <= level:
        raise MeasureError("vout ends below vdd/2: never ready")

    index, fraction, sense = crossings(vout, level)
    rising = at(time, index, fraction)[sense > 0]
    valid = float(rising[-1]) if len(rising) else float(time[0])
    return {"ready_ms": max(valid - ramp_end, 0.0) * 1e3}


def release(time, vdd, node, name="vdd_release_v"):
    """VDD at the last upward crossing of NODE through VDD/2 during a ramp, in V.

    Both levels move, so NODE is compared with half the VDD sample taken at
    the same moment. A node that ends at or below VDD/2 never released (an
    error).
    """
    time = np.asarray(time, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    node = np.asarray(node, dtype=float)
    require_samples(time, vdd, node)
    require_rising("time", time)

    margin = node - vdd / 2
    if margin[-1] <= 0:
        raise MeasureError("node ends at or below vdd/2: never released")
    index, fraction, sense = crossings(margin, 0.0)
    rising = np.flatnonzero(sense > 0)
    if len(rising) == 0:
        raise MeasureError("node never crosses vdd/2 upward")
    last = rising[-1]
    return {name: float(at(vdd, index[last], fraction[last]))}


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


def window_mean(time, values, start, stop):
    """Trapezoidal mean of VALUES from START to STOP seconds, interpolated at both ends."""
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside],
                                    [np.interp(stop, time, values)]))
    area = np.sum(np.diff(window_time) * (window_values[1:] + window_values[:-1]) / 2)
    return float(area / (stop - start))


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


# Code-change settling band and the settled stretch that must follow it, in V and s
SETTLE_TOLERANCE = 1e-3
SETTLE_TAIL = 1e-3
# Pin crossings closer than this belong to one code change, in s. A window
# also ends this long before the next change, because the decoder moves the
# nodes before the pins reach half VDD.
EDGE_SPREAD = 1e-5
CODE_PINS = ("i0", "i1", "i2", "j0", "j1", "j2", "rng")
# Node columns and the prefix of their figures
SETTLE_NODES = {"vfvs": "settle", "vtap": "tap_settle"}


def decode(levels, vdd, what):
    """Code (i, j, rng) from the seven pin levels, each within 10 % of a rail."""
    levels = np.asarray(levels, dtype=float)
    if np.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
        raise MeasureError(f"{what}: a code pin sits between the rails")
    bits = [int(level > vdd / 2) for level in levels]
    return (1 + bits[0] + 2 * bits[1] + 4 * bits[2],
            bits[3] + 2 * bits[4] + 4 * bits[5],
            bits[6])


def label(code):
    i, j, rng = code
    return f"{i}{j}{'h' if rng else 'l'}"


def code_edges(time, pins, vdd):
    """Moments of the code changes, the first pin crossing of each."""
    moments = []
    for values in pins:
        index, fraction, _ = crossings(values, vdd / 2)
        moments.extend(at(time, index, fraction))

    edges = []
    for moment in sorted(moments):
        if not edges or moment - edges[-1] >= EDGE_SPREAD:
            edges.append(float(moment))
    return edges


def settling(time, wave, final, start, stop):
    """Time from START until WAVE stays within the band around FINAL up to STOP.

    A wave outside the band at its last sample, or inside it for less than
    the settled stretch, never settles (an error).
    """
    inside = (time >= start) & (time <= stop)
    window_time = time[inside]
    excess = np.abs(wave[inside] - final) - SETTLE_TOLERANCE
    if len(window_time) < 2:
        raise MeasureError(f"fewer than two samples between {start:.6g} s and {stop:.6g} s")
    if excess[-1] > 0:
        raise MeasureError(f"still {(excess[-1] + SETTLE_TOLERANCE) * 1e3:.3g} mV "
                           f"from the settled level at {window_time[-1]:.6g} s")

    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    share = excess[last] / (excess[last] - excess[last + 1])
    moment = window_time[last] + share * (window_time[last + 1] - window_time[last])
    if stop - moment < SETTLE_TAIL:
        raise MeasureError(f"settled at {moment:.6g} s, less than "
                           f"{SETTLE_TAIL * 1e3:g} ms before {stop:.6g} s")
    return float(moment - start)


def settle(time, pins, nodes, finals, vdd):
    """Settling of each node after every code change, in ms.

    PINS holds the seven code pin waveforms (I[2:0], J[2:0], RNG), NODES maps
    a node name to its waveform and FINALS maps a code to the settled level
    of each node from an operating point. The nodes must already be settled
    before the first change. A transition met twice gives its worse time.
    """
    time = np.asarray(time, dtype=float)
    pins = [np.asarray(values, dtype=float) for values in pins]
    nodes = {name: np.asarray(values, dtype=float) for name, values in nodes.items()}
    require_samples(time, *pins, *nodes.values())
    require_rising("time", time)
    if len(pins) != len(CODE_PINS):
        raise MeasureError(f"{len(pins)} code pins, {len(CODE_PINS)} expected")

    edges = code_edges(time, pins, vdd)
    if not edges:
        raise MeasureError("the code never changes")
    bounds = [float(time[0])] + edges + [float(time[-1])]
    codes = []
    for start, stop in zip(bounds, bounds[1:]):
        middle = int(np.searchsorted(time, (start + stop) / 2))
        levels = [values[middle] for values in pins]
        codes.append(decode(levels, vdd, f"code at {time[middle]:.6g} s"))
    for code in codes:
        if code not in finals:
            raise MeasureError(f"no operating point for code {label(code)}")

    for name, wave in nodes.items():
        try:
            late = settling(time, wave, finals[codes[0]][name], time[0], edges[0] - EDGE_SPREAD)
        except MeasureError as error:
            late = error
        if late:
            reason = late if isinstance(late, MeasureError) else f"left the band until {late:.6g} s"
            raise MeasureError(f"{name} is not settled before the first code change ({reason})")

    # every window is measured before a failure is raised, so that it names them all
    figures = {}
    failures = []
    stops = [moment - EDGE_SPREAD for moment in edges[1:]] + [float(time[-1])]
    for start, stop, before, after in zip(edges, stops, codes, codes[1:]):
        for name, wave in nodes.items():
            try:
                seconds = settling(time, wave, finals[after][name], start, stop)
            except MeasureError as error:
                failures.append(f"{name}, {label(before)} to {label(after)} "
                                f"at {start:.6g} s: {error}")
                continue
            figure = f"{SETTLE_NODES[name]}_{label(before)}_{label(after)}_ms"
            figures[figure] = max(figures.get(figure, 0.0), seconds * 1e3)
    if failures:
        raise MeasureError("; ".join(failures))
    figures["settle_max_ms"] = max(figures.values())
    return figures


# Code sequences of the code_change bench. Below, VBAT lies under every
# threshold up to the first change to (1,7) low, the follow change.
HOLD_ABOVE_CODES = [(8, 0, 1), (1, 7, 1), (8, 0, 1)]
HOLD_BELOW_CODES = [(8, 0, 1), (1, 7, 1), (8, 0, 1), (1, 0, 1), (1, 7, 1),
                    (1, 0, 1), (1, 7, 0), (1, 7, 1), (1, 7, 0)]
HOLD_FOLLOW_CODE = (1, 7, 0)


def code_windows(time, pins, vdd, expect):
    """Edges of the code changes, after checking the codes against EXPECT."""
    edges = code_edges(time, pins, vdd)
    bounds = [float(time[0])] + edges + [float(time[-1])]
    codes = []
    for start, stop in zip(bounds, bounds[1:]):
        middle = min(int(np.searchsorted(time, (start + stop) / 2)), len(time) - 1)
        levels = [values[middle] for values in pins]
        codes.append(decode(levels, vdd, f"code at {time[middle]:.6g} s"))
    if codes != expect:
        raise MeasureError(f"codes {', '.join(map(label, codes))}, "
                           f"expected {', '.join(map(label, expect))}")
    return edges


def vout_hold(above, below, vdd):
    """VOUT through code changes with VBAT above and below both thresholds, in V.

    ABOVE and BELOW each hold (time, pins, vout). Above, the figure is VDD
    less VOUT's lowest sample over the run. Below, it is VOUT's highest
    sample up to the follow change, and the time from that change until VOUT
    rises through half VDD, before the next change, shows that the blank
    ends (ms).
    """
    figures = {}
    for name, (time, pins, vout), expect in (("above", above, HOLD_ABOVE_CODES),
                                              ("below", below, HOLD_BELOW_CODES)):
        time = np.asarray(time, dtype=float)
        pins = [np.asarray(values, dtype=float) for values in pins]
        vout = np.asarray(vout, dtype=float)
        require_samples(time, *pins, vout)
        require_rising("time", time)
        if len(pins) != len(CODE_PINS):
            raise MeasureError(f"{name}: {len(pins)} code pins, {len(CODE_PINS)} expected")
        try:
            edges = code_windows(time, pins, vdd, expect)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

        if name == "above":
            figures["above_droop_v"] = float(vdd - vout.min())
            continue

        change = expect.index(HOLD_FOLLOW_CODE) - 1
        start = edges[change]
        stop = edges[change + 1] if change + 1 < len(edges) else float(time[-1])
        figures["below_peak_v"] = float(vout[time < start].max())
        index, fraction, direction = crossings(vout, vdd / 2)
        moments = at(time, index, fraction)
        rising = moments[(direction > 0) & (moments > start) & (moments < stop)]
        if len(rising) == 0 or vout[time <= stop][-1] <= vdd / 2:
            raise MeasureError(f"below: VOUT does not follow the change at {start:.6g} s")
        figures["follow_ms"] = float((rising[0] - start) * 1e3)
    return figures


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


# ============================================================================
# Command line
# ============================================================================

def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not math.isfinite(value):
        raise MeasureError(f"figure is {value}")
    if value == 0:
        return "0.0000"
    exponent = math.floor(math.log10(abs(value)))
    if exponent > 5:
        return f"{value:.6g}"
    return f"{value:.{max(0, 4 - exponent)}f}"


def run_steps(directory, vdd, options):
    path = os.path.join(directory, "run.log")
    try:
        with open(path) as handle:
            converged(handle.read())
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    return steps(*load(directory, "steps.txt", ["code", "vfvs"]))


def run_core_steps(directory, vdd, options):
    converged(read_log(directory))
    return step_error(*load(directory, "steps.txt", ["code", "vfvs"]))


def run_comp_delay(directory, vdd, options):
    converged(read_log(directory))
    trips = ramp_trips(*load(directory, "ramp.txt", ["time", "drive", "out"]), vdd)
    return comp_delay(*trips, *load(directory, "step.txt", ["time", "drive", "out"]), vdd)


def run_lag(directory, vdd, options):
    converged(read_log(directory))
    path = os.path.join(directory, "lag_dc.txt")
    operating = read_table(path)
    if len(next(iter(operating.values()))) != 1:
        raise MeasureError(f"{path}: one operating point expected")

    names = [f"{node}_{name}" for name in LAG_RANGES for node in ("vbat", "tap")]
    time, *waves = load(directory, "lag_tran.txt", ["time", *names])
    ranges = {}
    for index, name in enumerate(LAG_RANGES):
        vbat_dc, tap_dc, level = (float(column(operating, f"{node}_{name}", path)[0])
                                  for node in ("vbat", "tap", "level"))
        if vbat_dc <= 0:
            raise MeasureError(f"{path}: vbat_{name} is {vbat_dc:.6g} V")
        ranges[name] = (time, waves[2 * index], waves[2 * index + 1], tap_dc / vbat_dc, level)
    return lag(ranges)


def run_thr(directory, vdd, options):
    up = load(directory, "up.txt", ["vbat", "vout"])
    down = load(directory, "down.txt", ["vbat", "vout"])
    return threshold(*up, *down, vdd)


def run_delay(directory, vdd, options):
    rise = trip(*load(directory, "dc_up.txt", ["vbat", "vout"]), vdd, +1)
    fall = trip(*load(directory, "dc_down.txt", ["vbat", "vout"]), vdd, -1)
    time, vbat, vout = load(directory, "tran.txt", ["time", "vbat", "vout"])
    return delay(rise, fall, time, vbat, vout, vdd)


def worst(results, name):
    """The result whose figure NAME is largest."""
    if not results:
        raise MeasureError("no data file given")
    return max(results, key=lambda figures: figures[name])


def run_peak(directory, vdd, options):
    results = []
    for filename in options.files or ["tran.txt"]:
        time, vout = load(directory, filename, ["time", "vout"])
        results.append(peak(time, vout, options.start, options.stop, options.name))
    return worst(results, options.name)


def run_ready(directory, vdd, options):
    results = []
    for filename in options.files or ["tran.txt"]:
        time, vout = load(directory, filename, ["time", "vout"])
        results.append(ready(time, vout, options.ramp_end, vdd))
    return worst(results, "ready_ms")


def run_release(directory, vdd, options):
    if not options.files or len(options.files) != 1:
        raise MeasureError("release reads exactly one --file")
    time, supply_wave, node = load(directory, options.files[0], ["time", "vdd", options.node])
    return release(time, supply_wave, node, options.name)


def run_currents(directory, vdd, options):
    return currents(load(directory, "idd_low.txt", ["time", "idd"]),
                    load(directory, "idd_high.txt", ["time", "idd"]),
                    load(directory, "ivbat.txt", ["time", "ivbat"]))


def run_unpowered(directory, vdd, options):
    return unpowered(*load(directory, "unpowered.txt", ["time", "ivdd", "ivbat"]))


def run_sweep(directory, vdd, options):
    figures = {}
    for setting, (ideal, step) in SWEEP_SETTINGS.items():
        time, vbat, vout = load(directory, f"sweep_{setting}.txt", ["time", "vbat", "vout"])
        figures[f"errors_{setting}"] = sweep_errors(time, vbat, vout, vdd, ideal, step)
    return {"errors": sum(figures.values()), **figures}


def run_hold(directory, vdd, options):
    converged(read_log(directory))
    names = ["time", *CODE_PINS, "vout"]
    waves = []
    for filename in ("above.txt", "below.txt"):
        columns = load(directory, filename, names)
        waves.append((columns[0], columns[1:-1], columns[-1]))
    return vout_hold(*waves, vdd)


def read_log(directory):
    path = os.path.join(directory, "run.log")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def run_settle(directory, vdd, options):
    converged(read_log(directory))
    if not options.finals:
        raise MeasureError("no operating point file given")

    finals = {}
    for filename in options.finals:
        path = os.path.join(directory, filename)
        table = read_table(path)
        if len(table[next(iter(table))]) != 1:
            raise MeasureError(f"{path}: one operating point expected")
        levels = [column(table, name, path)[0] for name in CODE_PINS]
        code = decode(levels, vdd, path)
        if code in finals:
            raise MeasureError(f"{path}: code {label(code)} given twice")
        finals[code] = {name: float(column(table, name, path)[0]) for name in SETTLE_NODES}

    columns = load(directory, options.transient, ["time", *CODE_PINS, *SETTLE_NODES])
    nodes = dict(zip(SETTLE_NODES, columns[1 + len(CODE_PINS):]))
    return settle(columns[0], columns[1:1 + len(CODE_PINS)], nodes, finals, vdd)


KINDS = {
    "steps":     run_steps,
    "thr":       run_thr,
    "delay":     run_delay,
    "peak":      run_peak,
    "ready":     run_ready,
    "release":   run_release,
    "currents":  run_currents,
    "unpowered": run_unpowered,
    "sweep":     run_sweep,
    "settle":    run_settle,
    "core_steps": run_core_steps,
    "hold":       run_hold,
    "lag":        run_lag,
    "comp_delay": run_comp_delay,
}


def parse_arguments(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    common.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")

    parser = argparse.ArgumentParser(prog="measure.py",
                                     description="Print bench figures from ngspice data files.")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")
    for kind in KINDS:
        sub = kinds.add_parser(kind, parents=[common])
        if kind == "peak":
            sub.add_argument("--from", dest="start", type=float, help="window start in s")
            sub.add_argument("--to", dest="stop", type=float, help="window end in s")
            sub.add_argument("--name", default="vout_max_v", help="figure name")
        if kind == "ready":
            sub.add_argument("--ramp-end", dest="ramp_end", type=float, required=True,
                             help="end of the VDD ramp in s")
        if kind == "release":
            sub.add_argument("--node", required=True, help="column of the release node")
            sub.add_argument("--name", default="vdd_release_v", help="figure name")
        if kind in ("peak", "ready"):
            sub.add_argument("--file", dest="files", action="append", metavar="FILE",
                             help="data file, repeatable for the worst over all "
                                  "(default tran.txt)")
        if kind == "release":
            sub.add_argument("--file", dest="files", action="append", metavar="FILE",
                             help="data file with time, vdd and the node")
        if kind == "settle":
            sub.add_argument("--file", dest="transient", default="tran.txt", metavar="FILE",
                             help="transient with the code pins and nodes (default tran.txt)")
            sub.add_argument("--final", dest="finals", action="append", metavar="FILE",
                             help="operating point of one code, repeatable")
    return parser.parse_args(argv)


def supply(options):
    text = options.vdd if options.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no supply: set SIGNOFF_VDD or give --vdd")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"supply '{text}' is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply {vdd} V is not usable")
    return vdd


def main(argv=None):
    options = parse_arguments(argv)
    try:
        directory = options.dir or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
        vdd = supply(options)
        figures = KINDS[options.kind](directory, vdd, options)

        # Format every figure before printing, so a failure prints none.
        lines = [f"{name} = {format_figure(value)}" for name, value in figures.items()]
    except MeasureError as error:
        print(f"measure.py {options.kind}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
