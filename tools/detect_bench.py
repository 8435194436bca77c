#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# detect_bench.py    VOUT at all 128 settings, the DC sweep cut into pieces
# ----------------------------------------------------------------------------
# The detect deck sweeps 256 operating points, and most of them need gmin
# stepping, about 30 minutes in one ngspice run. Each point has one solution
# (2 steps of overdrive lie outside the hysteresis), so the sweep is cut into
# PIECES runs of consecutive points, WORKERS of them at a time, and their rows
# are joined in order before the count of measure.detect.

import argparse
import concurrent.futures
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice_run import RunError  # noqa: E402

POINTS = 256
PIECES = 4
WORKERS = 4


def pieces(points=POINTS, count=PIECES):
    """First and last point of each piece, consecutive and covering 0..points-1."""
    if count < 1 or count > points:
        raise MeasureError(f"{count} pieces for {points} points")
    edges = [round(k * points / count) for k in range(count + 1)]
    return [(edges[k], edges[k + 1] - 1) for k in range(count)]


def join(tables, points=POINTS):
    """Expect and VOUT columns of the pieces in order, with their sweep index
    checked to run 0, 1, ..., points-1 without a gap or a repeat."""
    index, expect, vout = [], [], []
    for path, table in tables:
        scale = table[next(iter(table))]
        index.extend(scale)
        expect.extend(measure.column(table, "expect", path))
        vout.extend(measure.column(table, "vout", path))
    index = np.asarray(index, dtype=float)
    if len(index) != points or np.any(np.abs(index - np.arange(points)) > 1e-6):
        raise MeasureError(f"joined sweep index is not 0..{points - 1} in order")
    return np.asarray(expect), np.asarray(vout)


def run_piece(folder, template, values, first, last):
    name = f"detect_{first:03d}_{last:03d}"
    text = spice_run.fill(template, {**values, "FIRST": first, "LAST": last}, where=name)
    work = spice_run.run_deck(folder, name, text)
    path = os.path.join(work, "detect.txt")
    return path, measure.read_table(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="VOUT at all 128 settings")
    parser.parse_args(argv)
    root = os.getcwd()
    try:
        folder, vdd, values = spice_run.bench_fields(root)
        with open(os.path.join(root, "benches", "detect.sp")) as handle:
            template = handle.read()
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(run_piece, folder, template, values, first, last)
                       for first, last in pieces()]
            tables = [future.result() for future in futures]
        figures = measure.detect(*join(tables), vdd)
    except (MeasureError, RunError, OSError) as error:
        print(f"detect: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
