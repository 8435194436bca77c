#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure_data.py    Data files and signal helpers of the bench figures
# ----------------------------------------------------------------------------

import math
import os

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


def read_log(directory):
    path = os.path.join(directory, "run.log")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def converged(log_text):
    """Refuse a simulation log in which an operating point fell back to a
    transient op, whose result is not a DC solution."""
    if "Transient op started" in log_text:
        raise MeasureError("an operating point fell back to a transient op")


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


def first_crossing(time, values, level, direction, start, what):
    index, fraction, sense = crossings(values, level)
    moment = at(time, index, fraction)
    chosen = moment[(sense == direction) & (moment >= start)]
    if len(chosen) == 0:
        word = "upward" if direction > 0 else "downward"
        raise MeasureError(f"{what} never crosses {level:.6g} V {word} after {start:.6g} s")
    return float(chosen[0])


# ============================================================================
# Figures
# ============================================================================

def worst(results, name):
    """The result whose figure NAME is largest."""
    if not results:
        raise MeasureError("no data file given")
    return max(results, key=lambda figures: figures[name])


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
