#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure_reference.py    VFVS steps against the ideal reference ladder
# ----------------------------------------------------------------------------

import numpy as np

from measure_data import MeasureError, require_samples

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
