# ----------------------------------------------------------------------------
# support.py    Paths and the measurement module for the tests
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile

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


def copy_case(test, name):
    """Copy case NAME into a run folder that TEST removes after it.

    A case keeps its simulator output as ngspice_output.txt, and the copy
    takes the name run.log that a run folder gives it.
    """
    folder = tempfile.mkdtemp()
    test.addCleanup(shutil.rmtree, folder)
    for filename in os.listdir(os.path.join(CASES, name)):
        target = "run.log" if filename == "ngspice_output.txt" else filename
        shutil.copy(os.path.join(CASES, name, filename), os.path.join(folder, target))
    return folder


def printed_figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def write_steps(path, code, vfvs):
    """A steps.txt as the step benches write it."""
    with open(path, "w") as handle:
        handle.write(" v-sweep  code  vfvs\n")
        for number, value in zip(code, vfvs):
            handle.write(f" {number:.10e}  {number:.10e}  {value:.10e}\n")
