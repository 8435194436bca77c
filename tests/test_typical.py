# ----------------------------------------------------------------------------
# test_typical.py    Tests of the typical run's thresholds
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402
import typical  # noqa: E402


def ramp(ideal, rise, fall, span=0.1, points=401, vdd=1.8):
    """Up-and-down VBAT ramp with VOUT switching at RISE going up and FALL going down."""
    up = np.linspace(ideal - span, ideal + span, points)
    down = up[::-1]
    vbat = np.concatenate((up, [up[-1]], down))
    vout = np.concatenate((np.where(up > rise, vdd, 0.0), [vdd],
                           np.where(down > fall, vdd, 0.0)))
    time = np.arange(len(vbat)) * 1e-5
    return time, vbat, vout


class Codes(unittest.TestCase):

    def test_decode(self):
        self.assertEqual(typical.decode(111), (8, 5, 1))
        self.assertEqual(typical.decode(5), (6, 0, 0))
        self.assertEqual(typical.decode(56), (1, 7, 0))

    def test_ideal(self):
        self.assertAlmostEqual(typical.ideal_threshold(111), 4.21875)
        self.assertAlmostEqual(typical.ideal_threshold(5), 1.8)
        self.assertAlmostEqual(typical.ideal_threshold(120), 0.95625)

    def test_outside(self):
        with self.assertRaises(measure.MeasureError):
            typical.decode(128)


class Threshold(unittest.TestCase):

    def test_known_answer(self):
        ideal = typical.ideal_threshold(111)
        time, vbat, vout = ramp(ideal, ideal + 0.030, ideal - 0.010)
        figures = typical.setting_threshold(time, vbat, vout, 1.8, 111)
        self.assertAlmostEqual(figures["thr_mv"], ideal * 1e3 + 10, delta=0.6)
        self.assertAlmostEqual(figures["hyst_mv"], 40, delta=1.2)
        self.assertAlmostEqual(figures["err_mv"], 10, delta=0.6)

    def test_sign_of_error(self):
        ideal = typical.ideal_threshold(5)
        time, vbat, vout = ramp(ideal, ideal - 0.010, ideal - 0.030)
        figures = typical.setting_threshold(time, vbat, vout, 1.8, 5)
        self.assertAlmostEqual(figures["err_mv"], -20, delta=0.6)

    def test_no_peak(self):
        time = np.arange(10) * 1e-5
        vbat = np.linspace(1, 2, 10)
        with self.assertRaises(measure.MeasureError):
            typical.setting_threshold(time, vbat, vbat * 0, 1.8, 5)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                typical.thresholds(folder, 1.8, [111])

    def test_command_line_names(self):
        with tempfile.TemporaryDirectory() as folder:
            for setting in typical.SETTINGS:
                ideal = typical.ideal_threshold(setting)
                time, vbat, vout = ramp(ideal, ideal + 0.005, ideal - 0.005)
                with open(os.path.join(folder, f"ramp_{setting}.txt"), "w") as handle:
                    handle.write("time vbat vout\n")
                    for row in zip(time, vbat, vout):
                        handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
            figures = typical.thresholds(folder, 1.8, typical.SETTINGS)
        self.assertIn("thr_85h_mv", figures)
        self.assertIn("err_60l_mv", figures)
        self.assertAlmostEqual(figures["err_85h_mv"], 0, delta=0.6)


if __name__ == "__main__":
    unittest.main()
