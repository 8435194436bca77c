# ----------------------------------------------------------------------------
# test_spice_run.py    Field filling and log checks of the command benches
# ----------------------------------------------------------------------------

import importlib.util
import os
import unittest

from tests.support import ROOT

SCRIPT = os.path.join(ROOT, "tools", "spice_run.py")
specification = importlib.util.spec_from_file_location("spice_run", SCRIPT)
spice_run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(spice_run)


class Fill(unittest.TestCase):

    def test_known_fields(self):
        text = spice_run.fill(".include @HEADER@\ndc vx @FIRST@ @LAST@ 1\n",
                              {"HEADER": "h.spice", "FIRST": 64, "LAST": 127})
        self.assertEqual(text, ".include h.spice\ndc vx 64 127 1\n")

    def test_unfilled_field_fails(self):
        with self.assertRaises(spice_run.RunError):
            spice_run.fill(".include @HEADER@\n.include @NETLIST@\n", {"HEADER": "h.spice"})

    def test_ngspice_at_syntax_is_left(self):
        text = spice_run.fill("alter @vbat[pwl] = [ 0 1 ]\nlet g = @m.x1.m1[gm]\n", {})
        self.assertIn("@vbat[pwl]", text)


class Log(unittest.TestCase):

    def test_transient_op_fails(self):
        with self.assertRaises(spice_run.RunError):
            spice_run.check_log("piece", "Note: Transient op started\n")

    def test_error_fails(self):
        with self.assertRaises(spice_run.RunError):
            spice_run.check_log("piece", "Error: no such vector vout\n")

    def test_no_data_written_fails(self):
        with self.assertRaises(spice_run.RunError):
            spice_run.check_log("piece", "       No data written to detect.txt!\n")

    def test_clean_log(self):
        spice_run.check_log("piece", "Note: True gmin stepping completed\n")


class Environment(unittest.TestCase):

    def test_missing_variable_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(spice_run.RunError):
                spice_run.bench_fields(ROOT)
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


if __name__ == "__main__":
    unittest.main()
