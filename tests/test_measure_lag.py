# ----------------------------------------------------------------------------
# test_measure_lag.py    Tests of the divider tap lag measurement
# ----------------------------------------------------------------------------

import os
import unittest

import numpy as np

from tests.support import copy_case, measure, printed_figures, run_measure

# ratio and level of each range in the lag cases
RATIO = {"high": 0.1112, "low": 0.2223}
LEVEL = {"high": 0.46875, "low": 0.4}


def ramp(ratio, level, delay, slope=1e3, stop=5e-3, step=20e-6):
    """VBAT rising at SLOPE from 0 V and a tap that follows VBAT x RATIO DELAY late."""
    time = np.arange(0.0, stop + step / 2, step)
    vbat = slope * time
    tap = ratio * slope * np.clip(time - delay, 0.0, None)
    return time, vbat, tap, ratio, level


def ranges(high_delay, low_delay):
    return {"high": ramp(RATIO["high"], LEVEL["high"], high_delay),
            "low": ramp(RATIO["low"], LEVEL["low"], low_delay)}


# ============================================================================
# Lag of one range and the worse of two
# ============================================================================

class Lag(unittest.TestCase):

    def test_known_answer(self):
        figures = measure.lag(ranges(40e-6, 25e-6))
        self.assertAlmostEqual(figures["lag_high_us"], 40.0, delta=0.01)
        self.assertAlmostEqual(figures["lag_low_us"], 25.0, delta=0.01)
        self.assertAlmostEqual(figures["lag_us"], 40.0, delta=0.01)

    def test_worse_in_both_orders(self):
        for high, low in ((40e-6, 25e-6), (25e-6, 40e-6)):
            figures = measure.lag(ranges(high, low))
            self.assertAlmostEqual(figures["lag_us"], 40.0, delta=0.01)
            self.assertAlmostEqual(figures["lag_high_us"], high * 1e6, delta=0.01)
            self.assertAlmostEqual(figures["lag_low_us"], low * 1e6, delta=0.01)

    def test_ratio_counts(self):
        # the nominal 1/9 would move the ideal crossing by 3.37 us
        time, vbat, tap, ratio, level = ramp(RATIO["high"], LEVEL["high"], 30e-6)
        self.assertAlmostEqual(measure.tap_lag(time, vbat, tap, ratio, level, "high"), 30.0,
                               delta=0.01)
        self.assertAlmostEqual(measure.tap_lag(time, vbat, tap, 1 / 9, level, "high"), 26.63,
                               delta=0.01)

    def test_tap_leading_fails(self):
        waves = ranges(40e-6, 25e-6)
        waves["low"] = ramp(RATIO["low"], LEVEL["low"], -10e-6)
        with self.assertRaisesRegex(measure.MeasureError, "low: tap crosses"):
            measure.lag(waves)

    def test_tap_never_crossing_fails(self):
        time, vbat, tap, ratio, level = ramp(RATIO["high"], LEVEL["high"], 40e-6)
        with self.assertRaisesRegex(measure.MeasureError, "never crosses"):
            measure.tap_lag(time, vbat, tap * 0.5, ratio, level, "high")

    def test_start_above_level_fails(self):
        time, vbat, tap, ratio, level = ramp(RATIO["high"], LEVEL["high"], 40e-6)
        with self.assertRaisesRegex(measure.MeasureError, "starts"):
            measure.tap_lag(time, vbat, tap + 0.5, ratio, level, "high")

    def test_ratio_out_of_range_fails(self):
        time, vbat, tap, _, level = ramp(RATIO["high"], LEVEL["high"], 40e-6)
        for ratio in (0.0, -0.1112, 9.0):
            with self.assertRaises(measure.MeasureError):
                measure.tap_lag(time, vbat, tap, ratio, level, "high")

    def test_no_range_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lag({})


# ============================================================================
# Command line
# ============================================================================

class CommandLine(unittest.TestCase):

    def run_case(self, name):
        return run_measure(copy_case(self, name), "lag")

    def failed(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_known_answer(self):
        result = self.run_case("lag_known")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed_figures(result.stdout)
        self.assertEqual(list(figures), ["lag_us", "lag_high_us", "lag_low_us"])
        self.assertAlmostEqual(figures["lag_us"], 40.0, delta=0.01)
        self.assertAlmostEqual(figures["lag_high_us"], 40.0, delta=0.01)
        self.assertAlmostEqual(figures["lag_low_us"], 25.0, delta=0.01)

    def test_garbled_transient_fails(self):
        self.failed(self.run_case("lag_garbled"))

    def test_transient_op_fallback_fails(self):
        self.failed(self.run_case("lag_fallback"))

    def test_missing_operating_point_fails(self):
        folder = copy_case(self, "lag_known")
        os.remove(os.path.join(folder, "lag_dc.txt"))
        self.failed(run_measure(folder, "lag"))

    def test_missing_transient_fails(self):
        folder = copy_case(self, "lag_known")
        os.remove(os.path.join(folder, "lag_tran.txt"))
        self.failed(run_measure(folder, "lag"))

    def test_two_operating_points_fail(self):
        folder = copy_case(self, "lag_known")
        path = os.path.join(folder, "lag_dc.txt")
        with open(path) as handle:
            lines = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join([*lines, lines[1]]) + "\n")
        self.failed(run_measure(folder, "lag"))

    def test_missing_level_fails(self):
        folder = copy_case(self, "lag_known")
        path = os.path.join(folder, "lag_dc.txt")
        with open(path) as handle:
            header, values = handle.read().splitlines()
        names, numbers = header.split(), values.split()
        keep = [index for index, name in enumerate(names) if name != "v(level_low)"]
        with open(path, "w") as handle:
            handle.write(" ".join(names[index] for index in keep) + "\n")
            handle.write(" ".join(numbers[index] for index in keep) + "\n")
        self.failed(run_measure(folder, "lag"))


if __name__ == "__main__":
    unittest.main()
