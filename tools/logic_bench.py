#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py    Decoder testbenches on RTL and gates
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys

RTL = "logic/decoder.sv"
GATES = "build/logic/decoder.v"
KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
VECTORS = 128

# testbench, count line, figure line
BENCHES = [
    ("logic/tb_decoder.sv", "checked", "failures"),
    ("logic/tb_reset.sv",   "trials",  "unknown_outputs"),
]


class BenchError(Exception):
    pass


# ============================================================================
# Output parsing
# ============================================================================

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Every `name = value` line of a simulation log, as integers."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value} is not a count")
        figures[name] = int(value)
    return figures


def bench_result(text, count_name, figure_name, vectors=VECTORS):
    """The figure of one run, once its count shows that every vector ran."""
    figures = read_figures(text)
    for name in (count_name, figure_name):
        if name not in figures:
            raise BenchError(f"{name} is missing from the simulation output")
    if figures[count_name] != vectors:
        raise BenchError(f"{count_name} = {figures[count_name]}, expected {vectors}")
    return figures[figure_name]


# ============================================================================
# Simulation
# ============================================================================

def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        stream.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(view, sources, defines, work):
    totals = {}
    for bench, count_name, figure_name in BENCHES:
        top = os.path.splitext(os.path.basename(bench))[0]
        image = os.path.join(work, f"{top}_{view}.vvp")
        run(["iverilog", "-g2012", *defines, "-s", top, "-o", image, bench, *sources],
            os.path.join(work, f"{top}_{view}_compile.log"))
        text = run(["vvp", "-n", image], os.path.join(work, f"{top}_{view}.log"))
        if "FATAL" in text:
            raise BenchError(f"{top} on {view} stopped early")
        totals[figure_name] = bench_result(text, count_name, figure_name)
        print(f"{view:6s} {figure_name} {totals[figure_name]}", file=sys.stderr)
    return totals


def views(root):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    models = os.path.join(kit, KIT_MODELS)
    rtl = os.path.join(root, RTL)
    gates = os.path.join(root, GATES)
    for path in (rtl, gates, os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v")):
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing (make logic builds the netlist)")

    # A netlist older than its RTL would pass a fault that the RTL carries.
    if os.path.getmtime(gates) < os.path.getmtime(rtl):
        raise BenchError(f"{gates} is older than {rtl}: run make logic")

    return [
        ("rtl",   [rtl], []),
        ("gates", [gates, os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v")],
                  ["-DFUNCTIONAL", "-DUNIT_DELAY="]),
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default=".")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"))
    args = parser.parse_args()

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        os.makedirs(args.work, exist_ok=True)
        figures = {"failures": 0, "unknown_outputs": 0}
        for view, sources, defines in views(args.root):
            for name, value in simulate(view, sources, defines, args.work).items():
                figures[name] += value
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
