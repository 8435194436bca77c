# ----------------------------------------------------------------------------
# test_measure_vfvs.py    Tests of the VFVS error figure of fvs_steps
# ----------------------------------------------------------------------------

import os
import shutil
import tempfile
import unittest

import numpy as np

from tests.support import CASES as ALL_CASES, measure, run_measure, write_steps  # noqa: E402

CASES = os.path.join(ALL_CASES, "measure_vfvs")


def code_number(coarse, fine):
    return 8 * (coarse - 1) + 8 - fine


# ============================================================================
# Ideal VFVS
# ============================================================================

class Ideal(unittest.TestCase):

    def test_named_codes(self):
        # (8,5) high is 4.21875 V, (6,0) low 1.8 V, (8,0) high 4.5 V
        self.assertAlmostEqual(float(measure.ideal_vfvs(code_number(8, 5))), 4.21875 / 9, places=12)
        self.assertAlmostEqual(float(measure.ideal_vfvs(code_number(6, 0))), 1.8 / 4.5, places=12)
        self.assertAlmostEqual(float(measure.ideal_vfvs(code_number(8, 0))), 4.5 / 9, places=12)
        self.assertAlmostEqual(float(measure.ideal_vfvs(code_number(1, 7))), 0.10625, places=12)

    def test_one_step_per_code(self):
        ideal = measure.ideal_vfvs(np.arange(1, 65))
        np.testing.assert_allclose(np.diff(ideal), 0.00625, rtol=0, atol=1e-12)


# ============================================================================
# Error figure
# ============================================================================

class Error(unittest.TestCase):

    def setUp(self):
        self.code = np.arange(1, 65, dtype=float)
        self.vfvs = measure.ideal_vfvs(self.code)

    def test_ideal_is_zero(self):
        self.assertAlmostEqual(measure.steps(self.code, self.vfvs)["vfvs_error_mv"], 0.0, places=9)

    def test_known_answer(self):
        self.vfvs[10] += 0.003
        self.vfvs[50] += 0.0012
        self.assertAlmostEqual(measure.steps(self.code, self.vfvs)["vfvs_error_mv"], 3.0, places=9)

    def test_low_reading_counts(self):
        for low, high in ((0.005, 0.002), (0.002, 0.005)):
            with self.subTest(low=low, high=high):
                vfvs = self.vfvs.copy()
                vfvs[3] -= low
                vfvs[40] += high
                self.assertAlmostEqual(measure.steps(self.code, vfvs)["vfvs_error_mv"],
                                       max(low, high) * 1e3, places=9)

    def test_row_order(self):
        self.vfvs[20] -= 0.004
        order = np.random.default_rng(3).permutation(64)
        figures = measure.steps(self.code[order], self.vfvs[order])
        self.assertAlmostEqual(figures["vfvs_error_mv"], 4.0, places=9)

    def test_reversed_code_order(self):
        # codes counted the wrong way give the full span of the scale as error
        figures = measure.steps(self.code[::-1], self.vfvs)
        self.assertAlmostEqual(figures["vfvs_error_mv"], 63 * 6.25, places=6)

    def test_bad_codes(self):
        for code in (self.code[:63], self.code - 1, self.code + 0.5):
            with self.subTest(code=code[:2]), self.assertRaises(measure.MeasureError):
                measure.steps(code, self.vfvs[:len(code)])

    def test_nan_refused(self):
        self.vfvs[7] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.steps(self.code, self.vfvs)


# ============================================================================
# Simulation log
# ============================================================================

class Log(unittest.TestCase):

    def read(self, name):
        with open(os.path.join(CASES, name)) as handle:
            return handle.read()

    def test_gmin_stepping_accepted(self):
        measure.converged(self.read("converged_run.txt"))

    def test_transient_op_refused(self):
        with self.assertRaises(measure.MeasureError):
            measure.converged(self.read("transient_op_run.txt"))


# ============================================================================
# Command line
# ============================================================================

class CommandLine(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        code = np.arange(1, 65, dtype=float)
        vfvs = measure.ideal_vfvs(code)
        vfvs[0] += 0.0075
        write_steps(os.path.join(self.folder, "steps.txt"), code, vfvs)
        shutil.copy(os.path.join(CASES, "converged_run.txt"), os.path.join(self.folder, "run.log"))

    def run_script(self):
        return run_measure(self.folder, "steps")

    def test_figures(self):
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(list(figures), ["step_min_mv", "step_max_mv", "vfvs_error_mv"])
        self.assertAlmostEqual(float(figures["step_min_mv"]), -1.25, places=3)
        self.assertAlmostEqual(float(figures["step_max_mv"]), 6.25, places=3)
        self.assertAlmostEqual(float(figures["vfvs_error_mv"]), 7.5, places=3)

    def assertFails(self):
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_steps(self):
        shutil.copy(os.path.join(CASES, "garbled_steps.txt"), os.path.join(self.folder, "steps.txt"))
        self.assertFails()

    def test_missing_steps(self):
        os.remove(os.path.join(self.folder, "steps.txt"))
        self.assertFails()

    def test_missing_log(self):
        os.remove(os.path.join(self.folder, "run.log"))
        self.assertFails()

    def test_transient_op_log(self):
        shutil.copy(os.path.join(CASES, "transient_op_run.txt"), os.path.join(self.folder, "run.log"))
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
