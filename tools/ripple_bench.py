#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ripple_bench.py    Supply ripple at (8,5) high, one run for each side of VBAT
# ----------------------------------------------------------------------------
# The supply_ripple deck holds one detector, with VBAT half a step below or
# above its threshold. Both sides run side by side; each writes one table a
# burst, and the figures of each burst are joined over the two sides.

import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice_run import RunError  # noqa: E402

# side name, sign of the half step, VOUT expected high
SIDES = (("low", -1, False), ("high", 1, True))
# the deck's quiet start and each burst's end, in s
QUIET = 20e-6
BURSTS = (("fast", 1.02e-3), ("slow", 2.02e-3))
COLUMNS = ["time", "vdd", "vout", "vfvs"]


def run_side(folder, template, values, side, sign):
    text = spice_run.fill(template, {**values, "SIGN": sign}, where=f"ripple_{side}")
    return spice_run.run_deck(folder, f"ripple_{side}", text)


def figures(works, quiet=QUIET, bursts=BURSTS, sides=SIDES):
    """Figures of every burst from the run folder of each side (a dict keyed
    by side name), joined by measure.ripple_sides and measure.ripple_bursts."""
    results = {}
    for burst, stop in bursts:
        results[burst] = measure.ripple_sides([
            measure.ripple_side(*measure.load(works[side], f"{burst}.txt", COLUMNS),
                                quiet, stop, above)
            for side, _, above in sides])
    return measure.ripple_bursts(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply ripple at (8,5) high")
    parser.parse_args(argv)
    root = os.getcwd()
    try:
        folder, _, values = spice_run.bench_fields(root)
        with open(os.path.join(root, "benches", "supply_ripple.sp")) as handle:
            template = handle.read()
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(SIDES)) as pool:
            futures = {side: pool.submit(run_side, folder, template, values, side, sign)
                       for side, sign, _ in SIDES}
            works = {side: future.result() for side, future in futures.items()}
        results = figures(works)
    except (MeasureError, RunError, OSError) as error:
        print(f"supply_ripple: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {measure.format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
