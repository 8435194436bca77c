#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_yield.py    Mismatch spreads and the model's threshold yield
# ----------------------------------------------------------------------------

import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_bench import BenchError  # noqa: E402
from model_fit import FitError  # noqa: E402

CODE = (8, 5)
NUMBER = 59  # code (8,5) in the step sweep's numbering
LEVEL = model_fit.code_value(*CODE) * model_fit.VREF
TARGET = 4.219
TOLERANCE = 0.110
SAMPLES = 10000
BATCH = 500
SEED = 20261222
FIGURES = ("spread_fvs_mv", "spread_ratio_ppm", "spread_offset_mv", "spread_hyst_mv")


class YieldError(Exception):
    pass


# ============================================================================
# One mismatch sample of the blocks at code (8,5) high
# ============================================================================

def spread(context):
    """VFVS less its ideal value at (8,5), the high-range ratio at 4.219 V in
    ppm from 1/9, and the comparator's offset and hysteresis at that VFVS,
    from one sample of the blocks."""
    text = model_bench.fill(context["benches"] + "/model_core.sp",
                            {**context["fields"], "FIRST": NUMBER, "LAST": NUMBER})
    work = model_bench.run_deck(context["folder"], "core", text)
    _, number, vfvs, vref = model_bench.read_columns(os.path.join(work, "core.txt"), 4)
    if len(number) != 1 or int(round(number[0])) != NUMBER:
        raise YieldError(f"core: expected code {NUMBER} alone")
    fvs = float(vfvs[0]) - model_fit.code_value(*CODE) * float(vref[0])

    text = model_bench.fill(context["benches"] + "/model_divider.sp",
                            {**context["fields"], "FIRST": TARGET, "LAST": TARGET, "STEP": 0.1})
    work = model_bench.run_deck(context["folder"], "divider", text)
    _, vbat, high, _, _, _ = model_bench.read_columns(os.path.join(work, "divider.txt"), 6)
    ratio = float(high[0] / vbat[0])

    rate = model_bench.RATE / 9.0
    span = model_bench.COMPARATOR_SPAN
    stop = 400e-6 + 4 * span / rate
    lines = [f"alterparam vinn = {LEVEL:.6f}", "reset", f"tran 10u {stop:.6g} 0 10u",
             "let vin = v(inp)", "let out = v(out)", "wrdata comparator0.txt vin out"]
    text = model_bench.fill(context["benches"] + "/model_comparator.sp",
                            {**context["fields"], "SPAN": span, "RATE": rate,
                             "LEVELS": "\n".join(lines)})
    work = model_bench.run_deck(context["folder"], "comparator", text)
    time, vin, out = model_bench.read_columns(os.path.join(work, "comparator0.txt"), 3)
    rise, fall = model_fit.trips(time, vin, out, context["vdd"], 200e-6 + 2 * span / rate)
    return {"spread_fvs_mv": fvs * 1e3, "spread_ratio_ppm": (9 * ratio - 1) * 1e6,
            "spread_offset_mv": ((rise + fall) / 2 - LEVEL) * 1e3,
            "spread_hyst_mv": (rise - fall) * 1e3}


def run_spread():
    root = os.getcwd()
    try:
        context = {"folder": model_bench.environment("SIGNOFF_DIR"),
                   "vdd": float(model_bench.environment("SIGNOFF_VDD")),
                   "benches": os.path.join(root, "benches"),
                   "fields": {"HEADER": model_bench.environment("SIGNOFF_HEADER"),
                              "NETLIST": model_bench.environment("SIGNOFF_NETLIST"),
                              "ROOT": root}}
        figures = spread(context)
    except (BenchError, FitError, YieldError, OSError) as error:
        print(f"model_spread: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6f}")
    return 0


# ============================================================================
# Samples from the sign-off run folders
# ============================================================================

def read_samples(folder, expected, output="command.log"):
    """The spread figures of every sample folder (FOLDER/*/OUTPUT), OUTPUT
    being the command's printed output that signoff keeps in each run."""
    paths = sorted(glob.glob(os.path.join(folder, "*", output)))
    if len(paths) != expected:
        raise YieldError(f"{folder}: {len(paths)} sample logs, expected {expected}")
    samples = []
    for path in paths:
        with open(path) as handle:
            found = re.findall(r"^(spread_\w+) = (\S+)$", handle.read(), re.MULTILINE)
        names = [name for name, _ in found]
        if sorted(names) != sorted(FIGURES):
            raise YieldError(f"{path}: figures {names}, expected {list(FIGURES)}")
        try:
            values = {name: float(value) for name, value in found}
        except ValueError:
            raise YieldError(f"{path}: a figure is not a number") from None
        samples.append([values[name] for name in FIGURES])
    table = np.array(samples)
    if not np.all(np.isfinite(table)):
        raise YieldError(f"{folder}: non-finite sample")
    return {name: table[:, k] for k, name in enumerate(FIGURES)}


def draw(samples, count, seed):
    """Independent normal draws with the mean and sigma of each block figure."""
    generator = np.random.default_rng(seed)
    drawn = {}
    for name in ("spread_fvs_mv", "spread_ratio_ppm", "spread_offset_mv"):
        values = samples[name]
        drawn[name] = generator.normal(values.mean(), values.std(ddof=1), count)
    return drawn


def cards(drawn, hysteresis_mv):
    for fvs, ratio, offset in zip(drawn["spread_fvs_mv"], drawn["spread_ratio_ppm"],
                                  drawn["spread_offset_mv"]):
        yield (f"fvs_gain=1 fvs_offset={fvs * 1e-3:.9g} ratio_high={(1 + ratio * 1e-6) / 9:.9g} "
               f"offset0={offset * 1e-3:.9g} hyst0={hysteresis_mv * 1e-3:.9g} "
               f"vref_load=1e12 divider_total=1e12")


def share_within(thresholds, target=TARGET, tolerance=TOLERANCE):
    thresholds = np.asarray(thresholds, dtype=float)
    if len(thresholds) == 0 or not np.all(np.isfinite(thresholds)):
        raise YieldError("no finite thresholds")
    return float(np.mean(np.abs(thresholds - target) <= tolerance))


def run_record(options):
    samples = read_samples(options.samples_folder, options.expected)
    drawn = draw(samples, options.samples, options.seed)
    hysteresis = float(samples["spread_hyst_mv"].mean())
    all_cards = list(cards(drawn, hysteresis))
    os.makedirs(options.work, exist_ok=True)

    # The VBAT and VREF pins are unloaded in these cards, because the samples
    # were taken at the pins; the sources then need no 10 kOhm correction.
    thresholds = []
    for start in range(0, len(all_cards), BATCH):
        batch = all_cards[start:start + BATCH]
        runs = [(f"s{start + k}", k, *CODE, "high", TARGET, 2 * TOLERANCE)
                for k in range(len(batch))]
        results = model_bench.model_thresholds(options.work, options.osdi, batch, runs,
                                               options.vdd, name=f"yield{start // BATCH}")
        thresholds += [results[name][0] for name, *_ in runs]

    share = share_within(thresholds)
    values = np.array(thresholds)
    lines = [
        "Model yield record, written by tools/model_yield.py (make yield)",
        "",
        f"command     {options.command}",
        f"corner      tt, {options.vdd} V, 27 C, spreads from {options.expected} block mismatch samples",
        f"seed        {options.seed}",
        f"samples     {len(values)}",
        f"window      {TARGET:.3f} V +- {TOLERANCE * 1e3:.0f} mV at code (8,5) high",
        f"mean        {values.mean() * 1e3:.1f} mV",
        f"sigma       {values.std(ddof=1) * 1e3:.2f} mV",
        f"min, max    {values.min() * 1e3:.1f}, {values.max() * 1e3:.1f} mV",
        "block sigma " + ", ".join(f"{name} {samples[name].std(ddof=1):.4g}" for name in FIGURES),
        f"yield       {share * 100:.2f} %",
        "",
    ]
    with open(options.record, "w") as handle:
        handle.write("\n".join(lines))
    print(f"yield = {share * 100:.2f} %")
    return 0


def run_failed(options):
    lines = ["Model yield record, written by tools/model_yield.py (make yield)", "",
             f"command     {options.command}", f"seed        {options.seed}",
             f"result      failed: {options.reason}", ""]
    with open(options.record, "w") as handle:
        handle.write("\n".join(lines))
    return 0


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="model spreads and yield")
    commands = parser.add_subparsers(dest="command_name", required=True)
    commands.add_parser("spread", help="one block mismatch sample (a signoff command bench)")
    record = commands.add_parser("record", help="draw the samples and write the record")
    failed = commands.add_parser("failed", help="write a record of a failed run")
    for sub in (record, failed):
        sub.add_argument("--record", required=True)
        sub.add_argument("--command", required=True)
        sub.add_argument("--seed", type=int, default=SEED)
    record.add_argument("--samples-folder", required=True)
    record.add_argument("--expected", type=int, default=30)
    record.add_argument("--osdi", required=True)
    record.add_argument("--work", required=True)
    record.add_argument("--vdd", type=float, default=1.8)
    record.add_argument("--samples", type=int, default=SAMPLES)
    failed.add_argument("--reason", required=True)
    options = parser.parse_args(argv)

    if options.command_name == "spread":
        return run_spread()
    try:
        if options.command_name == "record":
            return run_record(options)
        return run_failed(options)
    except (BenchError, FitError, YieldError, OSError) as error:
        print(f"model_yield: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
