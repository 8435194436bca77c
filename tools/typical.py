#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# typical.py    Thresholds and VOUT plot of the typical run
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

VREF = 0.6
SETTINGS = [120, 91, 111, 71, 56, 5, 7]


# ============================================================================
# Codes
# ============================================================================

def decode(setting):
    """Coarse code i, fine code j and range of a setting I + 8 J + 64 RNG."""
    if not 0 <= setting < 128:
        raise measure.MeasureError(f"setting {setting} is outside 0 to 127")
    return setting % 8 + 1, (setting // 8) % 8, setting // 64


def ideal_threshold(setting):
    i, j, rng = decode(setting)
    gain = 9.0 if rng else 4.5
    return gain * (i + 2 - j / 8) / 12 * VREF


def label(setting):
    i, j, rng = decode(setting)
    return f"{i}{j}{'h' if rng else 'l'}"


# ============================================================================
# Ramps
# ============================================================================

def split_ramp(time, vbat, vout):
    """Cut one up-and-down VBAT ramp at its peak into the two sweeps."""
    measure.require_samples(time, vbat, vout)
    measure.require_rising("time", time)
    top = int(np.argmax(vbat))
    if top == 0 or top == len(vbat) - 1:
        raise measure.MeasureError("vbat has no peak inside the ramp")
    up = slice(0, top + 1)
    down = slice(top, None)
    return (vbat[up], vout[up]), (vbat[down], vout[down])


def strictly_monotonic(vbat, vout, direction):
    """Drop the samples of a hold at the peak, which repeat a VBAT value."""
    keep = np.concatenate(([True], np.diff(vbat) * direction > 0))
    return vbat[keep], vout[keep]


def setting_threshold(time, vbat, vout, vdd, setting):
    (up_vbat, up_vout), (down_vbat, down_vout) = split_ramp(time, vbat, vout)
    up = strictly_monotonic(up_vbat, up_vout, +1)
    down = strictly_monotonic(down_vbat, down_vout, -1)
    figures = measure.threshold(*up, *down, vdd)
    figures["err_mv"] = figures["thr_mv"] - ideal_threshold(setting) * 1e3
    return figures


def thresholds(directory, vdd, settings):
    figures = {}
    for setting in settings:
        time, vbat, vout = measure.load(directory, f"ramp_{setting}.txt",
                                        ["time", "vbat", "vout"])
        found = setting_threshold(time, vbat, vout, vdd, setting)
        for name, value in found.items():
            figures[f"{name[:-3]}_{label(setting)}_mv"] = value
    return figures


# ============================================================================
# Plot
# ============================================================================

def plot(directory, vdd, settings, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = 4
    rows = (len(settings) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(10, 2.6 * rows), squeeze=False)
    for axis, setting in zip(axes.flat, settings):
        time, vbat, vout = measure.load(directory, f"ramp_{setting}.txt",
                                        ["time", "vbat", "vout"])
        (up_vbat, up_vout), (down_vbat, down_vout) = split_ramp(time, vbat, vout)
        ideal = ideal_threshold(setting)
        axis.plot((up_vbat - ideal) * 1e3, up_vout, label="rising")
        axis.plot((down_vbat - ideal) * 1e3, down_vout, "--", label="falling")
        i, j, rng = decode(setting)
        axis.set_title(f"code ({i},{j}) {'high' if rng else 'low'}, "
                       f"ideal {ideal:.4f} V", fontsize=9)
        axis.set_xlabel("VBAT - ideal threshold (mV)", fontsize=8)
        axis.set_ylabel("VOUT (V)", fontsize=8)
        axis.set_ylim(-0.1, vdd + 0.1)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    for axis in list(axes.flat)[len(settings):]:
        axis.axis("off")
    axes.flat[0].legend(fontsize=7)
    figure.suptitle("Chitre, extracted FVS core, tt, 1.8 V, 27 C: VOUT against VBAT "
                    "(make typical, tools/typical.py)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="typical.py",
                                     description="Thresholds of the typical run.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--plot", help="also write a PNG of VOUT against VBAT")
    options = parser.parse_args(argv)
    try:
        directory = options.dir or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise measure.MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
        vdd = measure.supply(options)
        figures = thresholds(directory, vdd, SETTINGS)
        lines = [f"{name} = {measure.format_figure(value)}" for name, value in figures.items()]
    except measure.MeasureError as error:
        print(f"typical.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if options.plot:
        plot(directory, vdd, SETTINGS, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
