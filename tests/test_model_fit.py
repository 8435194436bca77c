# ----------------------------------------------------------------------------
# test_model_fit.py    Model parameter fits and threshold agreement
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from tests.support import CASES, ROOT

TOOLS = os.path.join(ROOT, "tools")
sys.path.insert(0, TOOLS)


def load(name):
    specification = importlib.util.spec_from_file_location(name, os.path.join(TOOLS, f"{name}.py"))
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


fit = load("model_fit")
bench = load("model_bench")

# sample outputs as signoff prints them, under a name that is not a log
PRINTED = "printed.txt"
yield_tool = load("model_yield")


def case(name):
    return os.path.join(CASES, name)


def ramp(low, high, rise, fall, points=400):
    """VBAT up from LOW to HIGH and back, VOUT stepping at RISE going up and FALL going down."""
    up = np.linspace(low, high, points)
    down = np.linspace(high, low, points)[1:]
    vbat = np.concatenate([up, down])
    time = np.arange(len(vbat)) * 1e-5
    vout = np.concatenate([np.where(up > rise, 1.8, 0.0), np.where(down > fall, 1.8, 0.0)])
    return time, vbat, vout, time[points - 1]


# ============================================================================
# FVS reference
# ============================================================================

class FvsFit(unittest.TestCase):
    def test_known_gain_and_offset(self):
        _, number, vfvs, vref = bench.read_columns(case("model_core_known.txt"), 4)
        result = fit.fit_fvs(number, vfvs, vref)
        self.assertAlmostEqual(result["fvs_gain"], 0.9970, places=6)
        self.assertAlmostEqual(result["fvs_offset"] * 1e3, 1.10, places=4)
        self.assertLess(result["fvs_residual_mv"], 1e-6)

    def test_missing_code_fails(self):
        _, number, vfvs, vref = bench.read_columns(case("model_core_known.txt"), 4)
        with self.assertRaises(fit.FitError):
            fit.fit_fvs(number[:-1], vfvs[:-1], vref[:-1])

    def test_repeated_code_fails(self):
        _, number, vfvs, vref = bench.read_columns(case("model_core_known.txt"), 4)
        number = number.copy()
        number[5] = number[4]
        with self.assertRaises(fit.FitError):
            fit.fit_fvs(number, vfvs, vref)

    def test_garbled_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_columns(case("model_core_garbled.txt"), 4)

    def test_missing_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_columns(case("model_core_absent.txt"), 4)

    def test_non_finite_fails(self):
        _, number, vfvs, vref = bench.read_columns(case("model_core_known.txt"), 4)
        vfvs = vfvs.copy()
        vfvs[3] = np.nan
        with self.assertRaises(fit.FitError):
            fit.fit_fvs(number, vfvs, vref)

    def test_vref_load(self):
        # 0.2 mV across 10 kOhm at 0.5998 V is 29.99 MOhm
        self.assertAlmostEqual(fit.vref_load(np.array([0.5998])) / 1e6, 29.99, places=2)
        with self.assertRaises(fit.FitError):
            fit.vref_load(np.array([0.6]))


# ============================================================================
# Divider
# ============================================================================

class DividerFit(unittest.TestCase):
    def setUp(self):
        columns = bench.read_columns(case("model_divider_known.txt"), 6)
        _, self.vbat, self.high, self.low, self.current, _ = columns

    def test_known_high_range(self):
        result = fit.fit_divider(self.vbat, self.high, self.current, fit.WINDOWS["high"])
        self.assertAlmostEqual(result["ratio"], 0.1113, places=7)
        self.assertAlmostEqual(result["vcoef"] * 1e3, -1.0, places=4)
        self.assertAlmostEqual(result["leak"] * 1e12, 2.0, places=3)
        self.assertAlmostEqual(result["total"] / 1e6, 110.0, places=3)

    def test_known_low_range_sign(self):
        result = fit.fit_divider(self.vbat, self.low, self.current, fit.WINDOWS["low"])
        self.assertAlmostEqual(result["ratio"], 0.2224, places=7)
        self.assertAlmostEqual(result["vcoef"] * 1e3, 0.5, places=3)
        self.assertAlmostEqual(result["leak"] * 1e12, -1.0, places=3)

    def test_window_without_points_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_divider(self.vbat, self.high, self.current, (6.0, 7.0))

    def test_unequal_columns_fail(self):
        with self.assertRaises(fit.FitError):
            fit.fit_divider(self.vbat, self.high[:-1], self.current, fit.WINDOWS["high"])


# ============================================================================
# Comparator
# ============================================================================

class ComparatorFit(unittest.TestCase):
    levels = np.array([0.15, 0.25, 0.35, 0.45])

    def trips(self, offset, hysteresis):
        return self.levels + offset + hysteresis / 2, self.levels + offset - hysteresis / 2

    def test_known_offset_and_hysteresis(self):
        common = self.levels - fit.CENTRE
        offset = 0.4e-3 + 2e-3 * common
        hysteresis = 3.6e-3 - 1e-3 * common
        result = fit.fit_comparator(self.levels, *self.trips(offset, hysteresis))
        self.assertAlmostEqual(result["offset0"] * 1e3, 0.4, places=6)
        self.assertAlmostEqual(result["offset1"] * 1e3, 2.0, places=6)
        self.assertAlmostEqual(result["hyst0"] * 1e3, 3.6, places=6)
        self.assertAlmostEqual(result["hyst1"] * 1e3, -1.0, places=6)

    def test_negative_offset_keeps_sign(self):
        result = fit.fit_comparator(self.levels, *self.trips(-0.7e-3, 3e-3))
        self.assertAlmostEqual(result["offset0"] * 1e3, -0.7, places=6)

    def test_swapped_trips_fail(self):
        rises, falls = self.trips(0.0, 3e-3)
        with self.assertRaises(fit.FitError):
            fit.fit_comparator(self.levels, falls, rises)

    def test_too_few_levels_fail(self):
        rises, falls = self.trips(0.0, 3e-3)
        with self.assertRaises(fit.FitError):
            fit.fit_comparator(self.levels[:2], rises[:2], falls[:2])


# ============================================================================
# Trip points and agreement
# ============================================================================

class Trips(unittest.TestCase):
    def test_known_trips(self):
        time, vbat, vout, turn = ramp(4.1, 4.3, 4.2350, 4.2010)
        rise, fall = fit.trips(time, vbat, vout, 1.8, turn)
        self.assertAlmostEqual(rise, 4.2350, delta=0.6e-3)
        self.assertAlmostEqual(fall, 4.2010, delta=0.6e-3)

    def test_inverted_output_fails(self):
        time, vbat, vout, turn = ramp(4.1, 4.3, 4.2350, 4.2010)
        with self.assertRaises(fit.FitError):
            fit.trips(time, vbat, 1.8 - vout, 1.8, turn)

    def test_no_crossing_fails(self):
        time, vbat, vout, turn = ramp(4.1, 4.3, 4.5, 4.5)
        with self.assertRaises(fit.FitError):
            fit.trips(time, vbat, vout, 1.8, turn)

    def test_chatter_fails(self):
        time, vbat, vout, turn = ramp(4.1, 4.3, 4.2350, 4.2010)
        vout = vout.copy()
        vout[50] = 1.8
        with self.assertRaises(fit.FitError):
            fit.trips(time, vbat, vout, 1.8, turn)


class Prediction(unittest.TestCase):
    ideal = {"ratio_high": 1 / 9, "ratio_low": 2 / 9, "vcoef_high": 0.0, "vcoef_low": 0.0,
             "leak_high": 0.0, "leak_low": 0.0, "divider_total": 108e6,
             "offset0": 0.0, "offset1": 0.0, "offset2": 0.0}

    def test_ideal_thresholds(self):
        self.assertAlmostEqual(fit.predicted_threshold(self.ideal, 8, 5, "high"), 4.21875, places=9)
        self.assertAlmostEqual(fit.predicted_threshold(self.ideal, 6, 0, "low"), 1.8, places=9)

    def test_offset_and_ratio_move_the_threshold(self):
        shifted = dict(self.ideal, offset0=1e-3)
        self.assertAlmostEqual(fit.predicted_threshold(shifted, 8, 5, "high"), 4.22775, places=9)
        self.assertAlmostEqual(fit.predicted_threshold(shifted, 6, 0, "low"), 1.8045, places=9)
        short = dict(self.ideal, ratio_high=0.99 / 9)
        self.assertAlmostEqual(fit.predicted_threshold(short, 8, 5, "high"), 4.21875 / 0.99, places=9)

    def test_voltage_coefficient(self):
        curved = dict(self.ideal, vcoef_high=1e-3)
        vbat = fit.predicted_threshold(curved, 8, 5, "high")
        self.assertAlmostEqual(vbat / 9 * (1 + 1e-3 * vbat), 0.46875, places=9)


class Agreement(unittest.TestCase):
    def test_worst_in_either_order(self):
        transistors = {"10h": 1.3550, "87l": 2.0530}
        for model in ({"10h": 1.3580, "87l": 2.0480}, {"87l": 2.0560, "10h": 1.3490}):
            errors, worst = fit.agreement(model, transistors)
            self.assertEqual(worst, "87l" if model["87l"] < 2.05 else "10h")
        errors, worst = fit.agreement({"10h": 1.3580, "87l": 2.0480}, transistors)
        self.assertAlmostEqual(errors["87l"], -5.0, places=6)
        self.assertAlmostEqual(errors["10h"], 3.0, places=6)

    def test_missing_code_fails(self):
        with self.assertRaises(fit.FitError):
            fit.agreement({"10h": 1.355}, {"10h": 1.355, "21h": 1.74})
        with self.assertRaises(fit.FitError):
            fit.agreement({}, {})


# ============================================================================
# Bench plumbing
# ============================================================================

class BenchPlumbing(unittest.TestCase):
    def test_transient_op_fails(self):
        with open(case("model_transient_op.txt")) as handle:
            text = handle.read()
        with self.assertRaises(bench.BenchError):
            bench.check_log("core", text)

    def test_error_line_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.check_log("core", "Note: fine\nError: unknown subckt: xcore\n")
        bench.check_log("core", "Warning: Model issue on line 116 :\n")

    def test_code_pins(self):
        bits = bench.pins(8, 5, "high", high="h")
        self.assertEqual([bits[key] for key in ("I0", "I1", "I2", "J0", "J1", "J2", "RNG")],
                         ["h", "h", "h", "h", 0, "h", "h"])
        bits = bench.pins(2, 1, "low", high="h")
        self.assertEqual([bits[key] for key in ("I0", "I1", "I2", "J0", "J1", "J2", "RNG")],
                         ["h", 0, 0, "h", 0, 0, 0])

    def test_without_environment_exits_non_zero(self):
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, os.path.join(TOOLS, "model_bench.py")],
                                cwd=ROOT, env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("err_max_mv", result.stdout)


# ============================================================================
# Yield record
# ============================================================================

class YieldRecord(unittest.TestCase):
    def test_known_samples(self):
        samples = yield_tool.read_samples(case("model_spread"), 4, output=PRINTED)
        self.assertEqual(list(samples["spread_offset_mv"]), [0.1, -0.3, 0.2, 0.0])
        self.assertAlmostEqual(samples["spread_ratio_ppm"][2], 84.5)

    def test_wrong_count_fails(self):
        with self.assertRaises(yield_tool.YieldError):
            yield_tool.read_samples(case("model_spread"), 30, output=PRINTED)

    def test_incomplete_sample_fails(self):
        with self.assertRaises(yield_tool.YieldError):
            yield_tool.read_samples(case("model_spread_garbled"), 4, output=PRINTED)

    def test_text_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "tt_sample_1"))
            with open(os.path.join(folder, "tt_sample_1", "command.log"), "w") as handle:
                handle.write("spread_fvs_mv = -1.08..0.33\nspread_ratio_ppm = 1\n"
                             "spread_offset_mv = 0\nspread_hyst_mv = 3.6\n")
            with self.assertRaises(yield_tool.YieldError):
                yield_tool.read_samples(folder, 1)

    def test_missing_log_fails(self):
        with self.assertRaises(yield_tool.YieldError):
            yield_tool.read_samples(case("model_spread_absent"), 4, output=PRINTED)

    def test_share_within_window(self):
        thresholds = [4.219, 4.110, 4.328, 4.100, 4.340, 4.250]
        self.assertAlmostEqual(yield_tool.share_within(thresholds), 4 / 6)
        with self.assertRaises(yield_tool.YieldError):
            yield_tool.share_within([])
        with self.assertRaises(yield_tool.YieldError):
            yield_tool.share_within([4.2, float("nan")])

    def test_cards_carry_each_draw(self):
        drawn = {"spread_fvs_mv": [1.5], "spread_ratio_ppm": [-900.0], "spread_offset_mv": [-0.25]}
        card = next(yield_tool.cards(drawn, 3.6))
        values = dict(field.split("=") for field in card.split())
        self.assertAlmostEqual(float(values["fvs_offset"]), 1.5e-3)
        self.assertAlmostEqual(float(values["ratio_high"]), 0.9991 / 9)
        self.assertAlmostEqual(float(values["offset0"]), -0.25e-3)
        self.assertAlmostEqual(float(values["hyst0"]), 3.6e-3)

    def test_draw_keeps_mean_and_sigma(self):
        samples = {"spread_fvs_mv": np.array([-0.5, 0.5]),
                   "spread_ratio_ppm": np.array([-10.0, 10.0]),
                   "spread_offset_mv": np.array([1.0, 3.0])}
        drawn = yield_tool.draw(samples, 20000, 1)
        self.assertAlmostEqual(drawn["spread_offset_mv"].mean(), 2.0, delta=0.05)
        self.assertAlmostEqual(drawn["spread_offset_mv"].std(), 2 ** 0.5, delta=0.05)
        self.assertAlmostEqual(drawn["spread_ratio_ppm"].std(), 200 ** 0.5, delta=0.5)


if __name__ == "__main__":
    unittest.main()
