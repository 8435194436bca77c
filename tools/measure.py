#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py    Bench figures from ngspice data files
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# Other tools and the tests take the measurements from this module, so every
# public name of the measure_*.py modules is imported here, used or not.
from measure_blocks import (LAG_RANGES, OVERDRIVE, OVERDRIVE_TOLERANCE,  # noqa: E402, F401
                            comp_delay, lag, ramp_trips, tap_lag)
from measure_code import (CODE_PINS, EDGE_SPREAD, HOLD_ABOVE_CODES,  # noqa: E402, F401
                          HOLD_BELOW_CODES, HOLD_FOLLOW_CODE, SETTLE_NODES, SETTLE_TAIL,
                          SETTLE_TOLERANCE, code_edges, code_windows, decode, label,
                          settle, settling, vout_hold)
from measure_data import (MeasureError, at, column, converged, crossings,  # noqa: E402, F401
                          first_crossing, format_figure, load, read_log, read_table,
                          require_rising, require_samples, worst)
from measure_reference import (STEP, VREF, code_order, ideal_vfvs, step_error,  # noqa: E402, F401
                               steps)
from measure_startup import peak, ready, release  # noqa: E402, F401
from measure_supply import (currents, late_average, ripple, ripple_bursts,  # noqa: E402, F401
                            ripple_side, ripple_sides, unpowered, window_mean)
from measure_threshold import (SWEEP_PEAK_MIN, SWEEP_SETTINGS,  # noqa: E402, F401
                               SWEEP_TOLERANCE_STEPS, delay, detect, sweep_errors,
                               threshold, trip)


# ============================================================================
# Command line
# ============================================================================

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


def run_peak(directory, vdd, options):
    results = []
    for filename in options.files or ["tran.txt"]:
        time, vout = load(directory, filename, ["time", "vout"])
        results.append(peak(time, vout, options.start, options.stop, options.name))
    return worst(results, options.name)


def run_ready(directory, vdd, options):
    expected = [(filename, True) for filename in options.files or []]
    expected += [(filename, False) for filename in options.low_files or []]
    results = []
    for filename, high in expected or [("tran.txt", True)]:
        time, vout = load(directory, filename, ["time", "vout"])
        results.append(ready(time, vout, options.ramp_end, vdd, high))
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
        if kind == "peak":
            sub.add_argument("--file", dest="files", action="append", metavar="FILE",
                             help="data file, repeatable for the worst over all "
                                  "(default tran.txt)")
        if kind == "ready":
            sub.add_argument("--file", dest="files", action="append", metavar="FILE",
                             help="data file with VOUT expected high, repeatable "
                                  "(tran.txt if no file is given)")
            sub.add_argument("--low-file", dest="low_files", action="append", metavar="FILE",
                             help="data file with VOUT expected low, repeatable for the "
                                  "worst over all files")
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
