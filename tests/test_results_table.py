# ----------------------------------------------------------------------------
# test_results_table.py    Results table from sign-off value files
# ----------------------------------------------------------------------------

import io
import os
import unittest
from contextlib import redirect_stderr, redirect_stdout

from tests.support import CASES
from tools import results_table as rt

FOLDER = os.path.join(CASES, "results")


class Worst(unittest.TestCase):
    def test_min_limit_takes_smallest_in_both_orders(self):
        self.assertEqual(rt.worst([4.2, 3.9], 3.125, None), 3.9)
        self.assertEqual(rt.worst([3.9, 4.2], 3.125, None), 3.9)

    def test_max_limit_takes_largest_in_both_orders(self):
        self.assertEqual(rt.worst([1.0, 2.0], None, 10), 2.0)
        self.assertEqual(rt.worst([2.0, 1.0], None, 10), 2.0)

    def test_window_takes_nearest_edge(self):
        self.assertEqual(rt.worst([4250, 4200], 4184, 4254), 4250)
        self.assertEqual(rt.worst([4190, 4240], 4184, 4254), 4190)

    def test_reported_row_gives_range(self):
        self.assertEqual(rt.worst([35.0, 33.2], None, None), (33.2, 35.0))
        self.assertIsNone(rt.worst([], 1, None))


class Table(unittest.TestCase):
    def run_main(self, *arguments):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = rt.main(list(arguments))
        return code, out.getvalue(), err.getvalue()

    def test_known_table(self):
        code, out, _ = self.run_main("--config", os.path.join(FOLDER, "rows.toml"),
                                     "--run", "ext=" + os.path.join(FOLDER, "values_a.csv"))
        self.assertEqual(code, 0)
        lines = out.splitlines()
        self.assertEqual(lines[0], "| Row | Limit | tt ext | ss_cold ext | ff_hot ext |")
        self.assertEqual(lines[2], "| step_min | at least 3.125 mV | 4.200 | 3.900 | no value |")
        self.assertEqual(lines[3], "| threshold | 4184 to 4254 mV | 4250.0 | 4190.0 | no value |")
        self.assertEqual(lines[4], "| hysteresis | reported | 33.20 to 35.00 | no value | no value |")

    def test_garbled_values_fail(self):
        code, out, err = self.run_main("--config", os.path.join(FOLDER, "rows.toml"),
                                       "--run", "ext=" + os.path.join(FOLDER, "values_garbled.csv"))
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("not a number", err)

    def test_missing_file_fails(self):
        code, _, err = self.run_main("--config", os.path.join(FOLDER, "rows.toml"),
                                     "--run", "ext=" + os.path.join(FOLDER, "absent.csv"))
        self.assertEqual(code, 1)
        self.assertIn("cannot read", err)


if __name__ == "__main__":
    unittest.main()
