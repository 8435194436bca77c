# ----------------------------------------------------------------------------
# support.py    Paths and the measurement module for the tests
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "measure.py")
CASES = os.path.join(ROOT, "tests", "cases")


def load_measure():
    specification = importlib.util.spec_from_file_location("measure", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


measure = load_measure()


def run_measure(folder, *arguments, vdd="1.8"):
    """Run measure.py as signoff does, with SIGNOFF_DIR set to FOLDER."""
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = folder
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed_figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def write_steps(path, code, vfvs):
    """A steps.txt as the step benches write it."""
    with open(path, "w") as handle:
        handle.write(" v-sweep  code  vfvs\n")
        for number, value in zip(code, vfvs):
            handle.write(f" {number:.10e}  {number:.10e}  {value:.10e}\n")
