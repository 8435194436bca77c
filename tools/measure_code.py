#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure_code.py    Settling and VOUT hold through code changes
# ----------------------------------------------------------------------------

import numpy as np

from measure_data import MeasureError, at, crossings, require_rising, require_samples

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


# ============================================================================
# Code pins
# ============================================================================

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


# ============================================================================
# Settling
# ============================================================================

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


# ============================================================================
# VOUT hold
# ============================================================================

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
