#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_run.py    ngspice runs of the project's command benches
# ----------------------------------------------------------------------------
# A command bench (model_bench.py, detect_bench.py) fills the marked fields
# of its deck templates, runs each deck in a folder of its own under
# $SIGNOFF_DIR, and refuses any run whose log shows an error or an operating
# point that fell back to a transient op.

import os
import re
import subprocess

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIELD = re.compile(r"@[A-Z0-9_]+@")


class RunError(Exception):
    pass


def fill(text, values, where="deck"):
    """TEXT with each @KEY@ replaced by its value; a field left over fails."""
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = [line for line in text.splitlines() if FIELD.search(line)]
    if leftover:
        raise RunError(f"{where}: unfilled field in '{leftover[0].strip()}'")
    return text


def fill_file(path, values):
    with open(path) as handle:
        return fill(handle.read(), values, where=path)


def check_log(name, text):
    """Refuse a run with an error, a time step too small, no data written, or
    an operating point that fell back to a transient op."""
    if "Transient op started" in text:
        raise RunError(f"{name}: an operating point fell back to a transient op")
    for line in text.splitlines():
        lower = line.lower()
        if (lower.startswith("error") or "simulation(s) aborted" in lower
                or "timestep too small" in lower or "unknown model type" in lower
                or "no data written" in lower):
            raise RunError(f"{name}: {line.strip()}")


def run_deck(folder, name, text):
    """Run TEXT as FOLDER/NAME/NAME.sp, log to NAME.log; return the run folder."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(work, f"{name}.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode}")
    check_log(name, log)
    return work


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return value


def bench_fields(root):
    """Run folder, supply and the deck fields that signoff's command gets."""
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    fields = {"HEADER": environment("SIGNOFF_HEADER"),
              "NETLIST": environment("SIGNOFF_NETLIST"), "ROOT": root}
    return folder, vdd, fields
