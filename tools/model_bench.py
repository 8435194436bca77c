#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py    Model fit and agreement at one corner
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
import spice_run  # noqa: E402
from model_fit import FitError  # noqa: E402
from spice_run import check_log, run_deck  # noqa: E402

# ramps at VBAT: rate in V/s, half window beyond the ideal threshold in V
RATE = 40.0
HALF_WINDOW = {"high": 0.047, "low": 0.027}
SETTLE = 200e-6
STEP = "20u"

# comparator ramp at the input, half span in V
COMPARATOR_SPAN = 0.005
COMPARATOR_LEVELS = [model_fit.code_value(i, j) * model_fit.VREF for i, j in model_fit.COMPARED]

WORKERS = 3


BenchError = spice_run.RunError


# ============================================================================
# Decks and runs
# ============================================================================

def fill(template, values):
    return spice_run.fill_file(template, values)


def read_columns(path, count):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}: not a number in '{line.strip()}'") from None
        if len(values) != count:
            raise BenchError(f"{path}: {len(values)} fields, expected {count}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: no data rows")
    return np.array(rows).T


# ============================================================================
# Block runs
# ============================================================================

def core_job(context):
    text = fill(context["benches"] + "/model_core.sp",
                {**context["fields"], "FIRST": 1, "LAST": 64})
    work = run_deck(context["folder"], "core", text)
    _, number, vfvs, vref = read_columns(os.path.join(work, "core.txt"), 4)
    figures = model_fit.fit_fvs(number, vfvs, vref)
    figures["vref_load"] = model_fit.vref_load(vref)
    return figures


def divider_job(context):
    text = fill(context["benches"] + "/model_divider.sp",
                {**context["fields"], "FIRST": 0, "LAST": 5, "STEP": 0.02})
    work = run_deck(context["folder"], "divider", text)
    _, vbat, high, low, current_high, current_low = read_columns(
        os.path.join(work, "divider.txt"), 6)
    figures = {}
    for name, tap, current in (("high", high, current_high), ("low", low, current_low)):
        fit = model_fit.fit_divider(vbat, tap, current, model_fit.WINDOWS[name])
        figures[f"ratio_{name}"] = fit["ratio"]
        figures[f"vcoef_{name}"] = fit["vcoef"]
        figures[f"leak_{name}"] = fit["leak"]
        figures[f"total_{name}"] = fit["total"]
    figures["divider_total"] = (figures.pop("total_high") + figures.pop("total_low")) / 2
    return figures


def comparator_job(context):
    rate = RATE / 9.0
    stop = 200e-6 + 4 * COMPARATOR_SPAN / rate + 200e-6
    lines = []
    for index, level in enumerate(COMPARATOR_LEVELS):
        lines += [f"alterparam vinn = {level:.6f}", "reset",
                  f"tran 10u {stop:.6g} 0 10u",
                  "let vin = v(inp)", "let out = v(out)",
                  f"wrdata comparator{index}.txt vin out"]
    text = fill(context["benches"] + "/model_comparator.sp",
                {**context["fields"], "SPAN": COMPARATOR_SPAN, "RATE": rate,
                 "LEVELS": "\n".join(lines)})
    work = run_deck(context["folder"], "comparator", text)
    turn = 200e-6 + 2 * COMPARATOR_SPAN / rate
    rises, falls = [], []
    for index in range(len(COMPARATOR_LEVELS)):
        time, vin, out = read_columns(os.path.join(work, f"comparator{index}.txt"), 3)
        rise, fall = model_fit.trips(time, vin, out, context["vdd"], turn)
        rises.append(rise)
        falls.append(fall)
    return model_fit.fit_comparator(np.array(COMPARATOR_LEVELS), np.array(rises), np.array(falls))


def ramp(centre, half_window):
    low = centre - half_window
    high = centre + half_window
    rise = (high - low) / RATE
    turn = SETTLE + rise
    stop = turn + rise
    points = f"0 {low:.6f} {SETTLE:.6g} {low:.6f} {turn:.6g} {high:.6f} {stop:.6g} {low:.6f}"
    return points, turn, stop


def pins(coarse, fine, range_name, high="{vdd}"):
    bits = {}
    for k in range(3):
        bits[f"I{k}"] = high if (coarse - 1) >> k & 1 else 0
        bits[f"J{k}"] = high if fine >> k & 1 else 0
    bits["RNG"] = high if range_name == "high" else 0
    return bits


def detector_job(context, run):
    name, _, coarse, fine, range_name, centre, half_window = run
    points, turn, stop = ramp(centre, half_window)
    text = fill(context["benches"] + "/model_detector.sp",
                {**context["fields"], **pins(coarse, fine, range_name),
                 "RAMP": points, "STEP": STEP, "STOP": f"{stop:.6g}"})
    work = run_deck(context["folder"], f"detector_{name}", text)
    time, vbat, vout, _, _ = read_columns(os.path.join(work, "detector.txt"), 5)
    try:
        rise, fall = model_fit.trips(time, vbat, vout, context["vdd"], turn)
    except FitError as error:
        raise BenchError(f"detector {name}: {error}") from None
    return name, (rise + fall) / 2, rise - fall


# ============================================================================
# Model run
# ============================================================================

def model_card(parameters):
    names = ["fvs_gain", "fvs_offset", "vref_load", "ratio_high", "ratio_low",
             "vcoef_high", "vcoef_low", "leak_high", "leak_low", "divider_total",
             "offset0", "offset1", "offset2", "hyst0", "hyst1", "hyst2"]
    return " ".join(f"{name}={parameters[name]:.9g}" for name in names)


def model_deck(osdi, cards, runs, vdd):
    """One deck with an instance of the model for each run
    (name, card, coarse, fine, range, ramp centre, ramp half window)."""
    lines = ["* model_thresholds    Model thresholds at the compared codes", ""]
    for index, card in enumerate(cards):
        lines.append(f".model detector{index} chitre_model {card}")
    lines += ["", f"vdd vdd 0 {vdd}", f"vhigh hi 0 {vdd}", ""]
    stop = 0.0
    names = []
    for index, (name, card_index, coarse, fine, range_name, centre, half_window) in enumerate(runs):
        points, turn, end = ramp(centre, half_window)
        stop = max(stop, end)
        bits = pins(coarse, fine, range_name, high="hi")
        nodes = " ".join(str(bits[key]) for key in ("I0", "I1", "I2", "J0", "J1", "J2", "RNG"))
        lines += [f"vbat{index} src{index} 0 pwl({points})",
                  f"rbat{index} src{index} vbat{index} 10k",
                  f"vref{index} vsrc{index} 0 0.6",
                  f"rref{index} vsrc{index} vref{index} 10k",
                  f"n{index} vdd 0 vbat{index} vref{index} {nodes} out{index} detector{card_index}",
                  f"cout{index} out{index} 0 50f"]
        names.append((name, turn))
    saves = " ".join(f"v(src{k}) v(out{k})" for k in range(len(runs)))
    lines += ["", ".control", f"pre_osdi {osdi}", "set wr_vecnames", "set wr_singlescale",
              f"save {saves}", f"tran 10u {stop:.6g} 0 10u",
              f"wrdata model.txt {saves}", ".endc", ".end", ""]
    return "\n".join(lines), names


def model_thresholds(folder, osdi, cards, runs, vdd, name="model"):
    text, names = model_deck(os.path.abspath(osdi), cards, runs, vdd)
    work = run_deck(folder, name, text)
    columns = read_columns(os.path.join(work, "model.txt"), 1 + 2 * len(runs))
    time = columns[0]
    results = {}
    for index, (label, turn) in enumerate(names):
        vbat, vout = columns[1 + 2 * index], columns[2 + 2 * index]
        try:
            rise, fall = model_fit.trips(time, vbat, vout, vdd, turn)
        except FitError as error:
            raise BenchError(f"model {label}: {error}") from None
        results[label] = ((rise + fall) / 2, rise - fall)
    return results


def compile_model(root, folder):
    osdi = os.path.join(folder, "chitre.osdi")
    result = subprocess.run(["openvaf", os.path.join(root, "model", "chitre.va"), "-o", osdi],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError("openvaf failed:\n" + result.stdout + result.stderr)
    return osdi


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="model fit and agreement at one corner")
    parser.parse_args(argv)
    root = os.getcwd()
    try:
        folder, vdd, fields = spice_run.bench_fields(root)
        context = {"folder": folder, "vdd": vdd, "benches": os.path.join(root, "benches"),
                   "fields": fields}
        osdi = compile_model(root, folder)

        # The ramps are centred on the threshold that the divider and
        # comparator fits predict with an ideal VFVS, so that they follow a
        # divider that is off. The core sweep is the longest run and goes on
        # beside the detector runs.
        codes = [(i, j, r) for r in ("high", "low") for i, j in model_fit.COMPARED]
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            core = pool.submit(core_job, context)
            divider = pool.submit(divider_job, context)
            comparator = pool.submit(comparator_job, context)
            blocks = {**divider.result(), **comparator.result()}
            runs = [(model_fit.label(*code), 0, *code,
                     model_fit.predicted_threshold(blocks, *code), HALF_WINDOW[code[2]])
                    for code in codes]
            detectors = [pool.submit(detector_job, context, run) for run in runs]
            parameters = {**core.result(), **blocks}
            transistors, hysteresis = {}, {}
            for future in detectors:
                name, threshold, width = future.result()
                transistors[name] = threshold
                hysteresis[name] = width

        model = model_thresholds(folder, osdi, [model_card(parameters)], runs, vdd)
        errors, worst = model_fit.agreement({name: value[0] for name, value in model.items()},
                                            transistors)
    except (BenchError, FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "model_fit.json"), "w") as handle:
        json.dump({"parameters": parameters, "card": model_card(parameters),
                   "transistor_mv": {k: v * 1e3 for k, v in transistors.items()},
                   "transistor_hysteresis_mv": {k: v * 1e3 for k, v in hysteresis.items()},
                   "model_mv": {k: v[0] * 1e3 for k, v in model.items()},
                   "error_mv": errors}, handle, indent=2)
    for name in sorted(errors):
        print(f"# {name}: transistor {transistors[name] * 1e3:.2f} mV, "
              f"model {model[name][0] * 1e3:.2f} mV, error {errors[name]:+.2f} mV",
              file=sys.stderr)
    print(f"err_max_mv = {abs(errors[worst]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
