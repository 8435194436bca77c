#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure_startup.py    VOUT and release levels after the VDD ramp
# ----------------------------------------------------------------------------

import numpy as np

from measure_data import MeasureError, at, crossings, require_rising, require_samples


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


def ready(time, vout, ramp_end, vdd, high=True):
    """Time from the end of the VDD ramp until VOUT is valid, in ms.

    VOUT is expected high when HIGH is true and low otherwise. It is valid
    from its last crossing of VDD/2 towards the expected level onwards, and a
    waveform that ends on the other side of VDD/2 is never ready (an error).
    A crossing at or before the ramp end means VOUT is already valid when the
    ramp ends, so the figure is 0 and never negative. A waveform that starts
    at the expected level and never leaves it counts as crossing at its first
    sample.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    require_samples(time, vout)
    require_rising("time", time)
    if time[-1] <= ramp_end:
        raise MeasureError(f"waveform ends at {time[-1]:.6g} s, before the ramp end")

    level = vdd / 2
    if high and vout[-1] <= level:
        raise MeasureError("vout ends below vdd/2: never ready")
    if not high and vout[-1] > level:
        raise MeasureError("vout ends above vdd/2: never ready")

    index, fraction, sense = crossings(vout, level)
    towards = at(time, index, fraction)[sense == (1 if high else -1)]
    valid = float(towards[-1]) if len(towards) else float(time[0])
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
