# ----------------------------------------------------------------------------
# test_measure_core_steps.py    Tests of the drawn core's step figure
# ----------------------------------------------------------------------------

import os
import shutil
import tempfile
import unittest

import numpy as np

from tests.support import CASES, measure, printed_figures, run_measure, write_steps


# ============================================================================
# Step error
# ============================================================================

class StepError(unittest.TestCase):

    def setUp(self):
        self.code = np.arange(1, 65, dtype=float)
        self.vfvs = measure.ideal_vfvs(self.code)

    def test_ideal_is_zero(self):
        figures = measure.step_error(self.code, self.vfvs)
        self.assertAlmostEqual(figures["step_error_mv"], 0.0, places=9)
        self.assertAlmostEqual(figures["step_min_mv"], 6.25, places=9)
        self.assertAlmostEqual(figures["step_max_mv"], 6.25, places=9)

    def test_known_answer(self):
        # one code 2 mV high: its steps read 8.25 and 4.25 mV
        self.vfvs[20] += 0.002
        figures = measure.step_error(self.code, self.vfvs)
        self.assertAlmostEqual(figures["step_error_mv"], 2.0, places=9)
        self.assertAlmostEqual(figures["step_max_mv"], 8.25, places=9)
        self.assertAlmostEqual(figures["step_min_mv"], 4.25, places=9)

    def test_short_and_long_steps_in_both_orders(self):
        for short, long in ((0.003, 0.001), (0.001, 0.003)):
            with self.subTest(short=short, long=long):
                vfvs = self.vfvs.copy()
                vfvs[10:] -= short
                vfvs[40:] += long
                self.assertAlmostEqual(measure.step_error(self.code, vfvs)["step_error_mv"],
                                       max(short, long) * 1e3, places=9)

    def test_offset_does_not_count(self):
        self.assertAlmostEqual(measure.step_error(self.code, self.vfvs + 0.01)["step_error_mv"],
                               0.0, places=9)

    def test_falling_order_is_an_error(self):
        # VFVS falling with the code gives -6.25 mV steps, 12.5 mV from the ideal
        figures = measure.step_error(self.code, self.vfvs[::-1])
        self.assertAlmostEqual(figures["step_error_mv"], 12.5, places=9)

    def test_row_order(self):
        self.vfvs[33] += 0.0015
        order = np.random.default_rng(5).permutation(64)
        figures = measure.step_error(self.code[order], self.vfvs[order])
        self.assertAlmostEqual(figures["step_error_mv"], 1.5, places=9)

    def test_bad_codes(self):
        for code in (self.code[:63], self.code + 1, self.code - 0.5):
            with self.subTest(code=code[:2]), self.assertRaises(measure.MeasureError):
                measure.step_error(code, self.vfvs[:len(code)])

    def test_nan_refused(self):
        self.vfvs[9] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.step_error(self.code, self.vfvs)


# ============================================================================
# Command line
# ============================================================================

class CommandLine(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        code = np.arange(1, 65, dtype=float)
        vfvs = measure.ideal_vfvs(code)
        vfvs[63] += 0.0025
        write_steps(os.path.join(self.folder, "steps.txt"), code, vfvs)
        self.use_log("core_steps_converged.txt")

    def use_log(self, name):
        shutil.copy(os.path.join(CASES, name), os.path.join(self.folder, "run.log"))

    def test_figures(self):
        result = run_measure(self.folder, "core_steps")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed_figures(result.stdout)
        self.assertEqual(list(figures), ["step_error_mv", "step_min_mv", "step_max_mv"])
        self.assertAlmostEqual(figures["step_error_mv"], 2.5, places=3)
        self.assertAlmostEqual(figures["step_max_mv"], 8.75, places=3)
        self.assertAlmostEqual(figures["step_min_mv"], 6.25, places=3)

    def assertFails(self):
        result = run_measure(self.folder, "core_steps")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_transient_op_refused(self):
        self.use_log("core_steps_transient_op.txt")
        self.assertFails()

    def test_garbled_steps(self):
        shutil.copy(os.path.join(CASES, "core_steps_garbled.txt"),
                    os.path.join(self.folder, "steps.txt"))
        self.assertFails()

    def test_missing_steps(self):
        os.remove(os.path.join(self.folder, "steps.txt"))
        self.assertFails()

    def test_missing_log(self):
        os.remove(os.path.join(self.folder, "run.log"))
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
