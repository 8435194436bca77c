# ----------------------------------------------------------------------------
# support.py    Paths and the measurement module for the tests
# ----------------------------------------------------------------------------

import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "measure.py")
CASES = os.path.join(ROOT, "tests", "cases")


def load_measure():
    specification = importlib.util.spec_from_file_location("measure", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


measure = load_measure()
