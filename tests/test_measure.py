# ----------------------------------------------------------------------------
# test_measure.py    Unit tests of the bench measurement script
# ----------------------------------------------------------------------------

import os
import shutil
import tempfile
import unittest

import numpy as np

from tests.support import CASES as ALL_CASES, measure, printed_figures, run_measure  # noqa: E402

CASES = os.path.join(ALL_CASES, "measure")

VDD = 1.8


# ============================================================================
# Synthetic signals
# ============================================================================

def step_edge(time, moment, rising=True, width=1e-9):
    """0 to VDD (or back) as a linear edge centred on MOMENT."""
    level = np.clip((time - moment) / width + 0.5, 0.0, 1.0)
    return VDD * (level if rising else 1.0 - level)


def dc_sweep(rise=4.25, fall=4.15):
    """Up and down DC sweeps of a comparator with the given trip points."""
    up_vbat = np.linspace(4.0, 4.5, 501)
    up_vout = np.where(up_vbat > rise, VDD, 0.0)
    down_vbat = up_vbat[::-1].copy()
    down_vout = np.where(down_vbat > fall, VDD, 0.0)
    return up_vbat, up_vout, down_vbat, down_vout


def triangle(peak_time=5e-3, count=10001, top=5.0):
    time = np.linspace(0.0, 2 * peak_time, count)
    vbat = top * (1.0 - np.abs(time - peak_time) / peak_time)
    return time, vbat


def comparator(vbat, rise, fall):
    """VOUT of an ideal comparator with hysteresis following VBAT in time."""
    vout = np.zeros_like(vbat)
    state = False
    for index, value in enumerate(vbat):
        if not state and value > rise:
            state = True
        elif state and value < fall:
            state = False
        vout[index] = VDD if state else 0.0
    return vout


def write_table(path, names, *columns):
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value: .8e}" for value in row) + "\n")


# ============================================================================
# Data files
# ============================================================================

class ReadTable(unittest.TestCase):

    def test_ngspice_layout(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "t.txt")
            with open(path, "w") as handle:
                handle.write(" time  V(VBAT)  vout\n")
                handle.write(" 0.00000000e+00  3.2e-01  1.0\n\n")
                handle.write(" 1.00000000e-06 -3.2e-01  2.0\n")
            table = measure.read_table(path)
        self.assertEqual(list(table), ["time", "v(vbat)", "vout"])
        np.testing.assert_array_equal(table["time"], [0.0, 1e-6])
        np.testing.assert_array_equal(measure.column(table, "vbat"), [0.32, -0.32])

    def test_garbled_files(self):
        for name in ("text_field", "wrong_count", "nan_value", "header_only",
                     "repeated_name", "empty"):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                measure.read_table(os.path.join(CASES, name + ".txt"))

    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, "absent.txt"))

    def test_missing_column(self):
        table = measure.read_table(os.path.join(CASES, "missing_column.txt"))
        with self.assertRaises(measure.MeasureError):
            measure.column(table, "vout")


class Formatting(unittest.TestCase):

    def test_significant_digits(self):
        self.assertEqual(measure.format_figure(30.0), "30.000")
        self.assertEqual(measure.format_figure(4219.0), "4219.0")
        self.assertEqual(measure.format_figure(-0.0123456), "-0.012346")
        self.assertEqual(measure.format_figure(3), "3")

    def test_nan_refused(self):
        with self.assertRaises(measure.MeasureError):
            measure.format_figure(float("nan"))


# ============================================================================
# Measurements
# ============================================================================

class Steps(unittest.TestCase):

    def setUp(self):
        self.code = np.arange(1, 65, dtype=float)
        self.vfvs = 0.1 + 0.00625 * self.code
        self.vfvs[40:] += 0.002
        self.vfvs[20:] -= 0.0015

    def test_min_and_max_in_any_order(self):
        order = np.random.default_rng(1).permutation(64)
        figures = measure.steps(self.code[order], self.vfvs[order])
        self.assertAlmostEqual(figures["step_min_mv"], 4.75, places=9)
        self.assertAlmostEqual(figures["step_max_mv"], 8.25, places=9)

    def test_reversal_is_negative(self):
        self.vfvs[30] = self.vfvs[29] - 0.001
        self.assertAlmostEqual(measure.steps(self.code, self.vfvs)["step_min_mv"], -1.0, places=9)

    def test_bad_codes(self):
        for code in (self.code[:63], np.where(self.code == 5, 6, self.code), self.code + 0.5,
                     self.code - 1):
            with self.assertRaises(measure.MeasureError):
                measure.steps(code, self.vfvs[:len(code)])


class Threshold(unittest.TestCase):

    def test_asymmetric_trips(self):
        figures = measure.threshold(*dc_sweep(4.25, 4.15), VDD)
        self.assertAlmostEqual(figures["thr_mv"], 4200.0, delta=0.5)
        self.assertAlmostEqual(figures["hyst_mv"], 100.0, delta=1.0)

    def test_interpolation(self):
        vbat = np.array([4.0, 4.1, 4.2])
        vout = np.array([0.0, 0.0, 1.8])
        self.assertAlmostEqual(measure.trip(vbat, vout, VDD, +1), 4.15, places=12)

    def test_swapped_files(self):
        up_vbat, up_vout, down_vbat, down_vout = dc_sweep()
        with self.assertRaises(measure.MeasureError):
            measure.threshold(down_vbat, down_vout, up_vbat, up_vout, VDD)

    def test_wrong_direction(self):
        up_vbat, up_vout, down_vbat, down_vout = dc_sweep()
        with self.assertRaises(measure.MeasureError):
            measure.trip(up_vbat, VDD - up_vout, VDD, +1)

    def test_no_crossing(self):
        vbat = np.linspace(4.0, 4.5, 11)
        with self.assertRaises(measure.MeasureError):
            measure.trip(vbat, np.zeros(11), VDD, +1)

    def test_chatter(self):
        vbat = np.linspace(4.0, 4.5, 11)
        vout = np.array([0, 0, 0, 0, 1.8, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
        with self.assertRaises(measure.MeasureError):
            measure.trip(vbat, vout, VDD, +1)


class Delay(unittest.TestCase):

    def setUp(self):
        # 1 V/ms ramp to 5 V at 5 ms and back, 1 us samples
        self.time, self.vbat = triangle(5e-3, 10001)
        self.rise_at = 4.25e-3 + 30e-6
        self.fall_at = 5.85e-3 + 70e-6

    def vout(self, rise_at, fall_at):
        return np.minimum(step_edge(self.time, rise_at), step_edge(self.time, fall_at, False))

    def test_rise_and_fall(self):
        vout = self.vout(self.rise_at, self.fall_at)
        figures = measure.delay(4.25, 4.15, self.time, self.vbat, vout, VDD)
        self.assertAlmostEqual(figures["rise_us"], 30.0, delta=0.5)
        self.assertAlmostEqual(figures["fall_us"], 70.0, delta=0.5)
        self.assertAlmostEqual(figures["trip_rise_mv"], 4250.0)
        self.assertAlmostEqual(figures["trip_fall_mv"], 4150.0)

    def test_falling_trip_after_peak(self):
        # a notch through the falling trip on the way up must not start the fall delay
        notch = (self.time > 4.16e-3) & (self.time < 4.2e-3)
        self.vbat[notch] = 4.1
        vout = self.vout(self.rise_at, self.fall_at)
        figures = measure.delay(4.25, 4.15, self.time, self.vbat, vout, VDD)
        self.assertAlmostEqual(figures["fall_us"], 70.0, delta=0.5)

    def test_never_rises(self):
        with self.assertRaises(measure.MeasureError):
            measure.delay(4.25, 4.15, self.time, self.vbat, np.zeros_like(self.time), VDD)

    def test_never_falls(self):
        vout = step_edge(self.time, self.rise_at)
        with self.assertRaises(measure.MeasureError):
            measure.delay(4.25, 4.15, self.time, self.vbat, vout, VDD)

    def test_vbat_below_trip(self):
        vout = self.vout(self.rise_at, self.fall_at)
        with self.assertRaises(measure.MeasureError):
            measure.delay(5.5, 4.15, self.time, self.vbat, vout, VDD)


class Peak(unittest.TestCase):

    def setUp(self):
        self.time = np.linspace(0.0, 1e-3, 1001)
        self.vout = 0.3 * np.exp(-((self.time - 100e-6) / 10e-6) ** 2)
        self.vout[self.time > 800e-6] = 1.7

    def test_whole_file(self):
        self.assertAlmostEqual(measure.peak(self.time, self.vout)["vout_max_v"], 1.7)

    def test_window(self):
        figures = measure.peak(self.time, self.vout, 0.0, 500e-6)
        self.assertAlmostEqual(figures["vout_max_v"], 0.3, places=6)
        figures = measure.peak(self.time, self.vout, 600e-6, None, "vout_max_v_late")
        self.assertAlmostEqual(figures["vout_max_v_late"], 1.7)

    def test_empty_window(self):
        with self.assertRaises(measure.MeasureError):
            measure.peak(self.time, self.vout, 2e-3, 3e-3)


class Ready(unittest.TestCase):

    def setUp(self):
        self.time = np.linspace(0.0, 3e-3, 3001)

    def test_last_upward_crossing(self):
        vout = (step_edge(self.time, 1.2e-3) - step_edge(self.time, 1.5e-3)
                + step_edge(self.time, 1.7e-3))
        figures = measure.ready(self.time, vout, 100e-6, VDD)
        self.assertAlmostEqual(figures["ready_ms"], 1.6, places=6)

    def test_valid_at_ramp_end(self):
        vout = step_edge(self.time, 50e-6)
        self.assertEqual(measure.ready(self.time, vout, 100e-6, VDD)["ready_ms"], 0.0)
        self.assertEqual(measure.ready(self.time, np.full(3001, VDD), 100e-6, VDD)["ready_ms"], 0.0)

    def test_never_ready(self):
        vout = step_edge(self.time, 1.2e-3) - step_edge(self.time, 2.5e-3)
        with self.assertRaises(measure.MeasureError):
            measure.ready(self.time, vout, 100e-6, VDD)

    def test_ends_before_ramp(self):
        with self.assertRaises(measure.MeasureError):
            measure.ready(self.time, np.full(3001, VDD), 4e-3, VDD)


class Currents(unittest.TestCase):

    def waveform(self, early, start, end):
        """EARLY amperes in the first half, then a ramp from START to END."""
        time = np.linspace(0.0, 2e-3, 2001)
        late = time >= time[-1] / 2
        current = np.full_like(time, early)
        current[late] = np.linspace(start, end, int(late.sum()))
        return time, current

    def test_second_half_trapezoid(self):
        time, current = self.waveform(1e-6, 100e-9, 200e-9)
        self.assertAlmostEqual(measure.late_average(time, current, "idd") * 1e9, 150.0, places=6)

    def test_uneven_samples(self):
        time = np.array([0.0, 0.5, 1.0, 1.1, 2.0])
        current = np.array([9.0, 9.0, 1.0, 1.0, 1.0])
        self.assertAlmostEqual(measure.late_average(time, current, "idd"), 1.0, places=12)

    def test_worst_of_both_orders(self):
        pin = self.waveform(0.0, 20e-9, 20e-9)
        small = self.waveform(1e-6, 100e-9, 100e-9)
        large = self.waveform(0.0, 130e-9, 130e-9)
        figures = measure.currents(large, small, pin)
        self.assertAlmostEqual(figures["idd_na"], 130.0, places=6)
        self.assertAlmostEqual(figures["idd_low_na"], 130.0, places=6)
        self.assertAlmostEqual(figures["idd_high_na"], 100.0, places=6)
        self.assertAlmostEqual(figures["ivbat_na"], 20.0, places=6)
        figures = measure.currents(small, large, pin)
        self.assertAlmostEqual(figures["idd_na"], 130.0, places=6)
        self.assertAlmostEqual(figures["idd_low_na"], 100.0, places=6)

    def test_time_not_increasing(self):
        with self.assertRaises(measure.MeasureError):
            measure.late_average(np.array([0.0, 2.0, 1.0]), np.ones(3), "idd")


class Detect(unittest.TestCase):

    def setUp(self):
        self.expect = np.tile([0.0, 1.0], 128)
        self.vout = self.expect * VDD

    def test_count(self):
        self.vout[[3, 10, 200]] = VDD - self.vout[[3, 10, 200]]
        self.assertEqual(measure.detect(self.expect, self.vout, VDD),
                         {"errors": 3, "checked": 256})

    def test_bad_expect(self):
        self.expect[7] = 2.0
        with self.assertRaises(measure.MeasureError):
            measure.detect(self.expect, self.vout, VDD)

    def test_row_count(self):
        with self.assertRaises(measure.MeasureError):
            measure.detect(self.expect[:255], self.vout[:255], VDD)


class Sweep(unittest.TestCase):

    def setUp(self):
        self.time, self.vbat = triangle(5e-3, 10001)
        self.ideal, self.step = measure.SWEEP_SETTINGS["h17"]

    def errors(self, vout):
        return measure.sweep_errors(self.time, self.vbat, vout, VDD, self.ideal, self.step)

    def test_clean(self):
        self.assertEqual(self.errors(comparator(self.vbat, self.ideal, self.ideal - self.step)), 0)

    def test_threshold_off(self):
        high = self.ideal + 3 * self.step
        self.assertEqual(self.errors(comparator(self.vbat, high, self.ideal)), 1)
        self.assertEqual(self.errors(comparator(self.vbat, high, high - self.step / 2)), 2)

    def test_inverted(self):
        vout = VDD - comparator(self.vbat, self.ideal, self.ideal - self.step)
        self.assertEqual(self.errors(vout), 1)

    def test_dead(self):
        self.assertEqual(self.errors(np.zeros_like(self.vbat)), 5)

    def test_chatter_at_trip(self):
        vout = comparator(self.vbat, self.ideal, self.ideal - self.step)
        edge = np.flatnonzero(vout)[0]
        vout[edge + 2:edge + 4] = 0.0
        self.assertEqual(self.errors(vout), 2)

    def test_glitch_far_from_trip(self):
        vout = comparator(self.vbat, self.ideal, self.ideal - self.step)
        vout[(self.time > 3e-3) & (self.time < 3.01e-3)] = 0.0
        self.assertEqual(self.errors(vout), 4)

    def test_low_peak(self):
        with self.assertRaises(measure.MeasureError):
            measure.sweep_errors(self.time, 0.9 * self.vbat, self.vbat * 0, VDD,
                                 self.ideal, self.step)


# ============================================================================
# Command line
# ============================================================================

class CommandLine(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.write_sweeps()

    def write_sweeps(self):
        up_vbat, up_vout, down_vbat, down_vout = dc_sweep(4.25, 4.15)
        write_table(self.path("up.txt"), ["v-sweep", "vbat", "vout"], up_vbat, up_vbat, up_vout)
        write_table(self.path("down.txt"), ["v-sweep", "vbat", "vout"],
                    down_vbat, down_vbat, down_vout)

    def path(self, name):
        return os.path.join(self.folder, name)

    def run_script(self, *arguments, vdd="1.8"):
        return run_measure(self.folder, *arguments, vdd=vdd)

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return printed_figures(result.stdout)

    def test_thr(self):
        figures = self.figures(self.run_script("thr"))
        self.assertAlmostEqual(figures["thr_mv"], 4200.0, delta=0.5)
        self.assertAlmostEqual(figures["hyst_mv"], 100.0, delta=1.0)

    def test_vdd_option(self):
        figures = self.figures(self.run_script("thr", "--vdd", "1.8", vdd=None))
        self.assertAlmostEqual(figures["thr_mv"], 4200.0, delta=0.5)

        # a 3.6 V supply puts the mid level at the 1.8 V high output, so nothing crosses it
        result = self.run_script("thr", "--vdd", "3.6", vdd=None)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_failures_print_nothing(self):
        cases = {
            "missing_vdd":    (None,  None,             "SIGNOFF_VDD"),
            "missing_file":   ("1.8", "absent",         "down.txt"),
            "text_field":     ("1.8", "text_field",     "not a number"),
            "wrong_count":    ("1.8", "wrong_count",    "3 fields"),
            "missing_column": ("1.8", "missing_column", "no column 'vout'"),
            "nan_value":      ("1.8", "nan_value",      "non-finite"),
            "bad_vdd":        ("1,8", None,             "not a number"),
        }
        for label, (vdd, case, reason) in cases.items():
            with self.subTest(case=label):
                self.write_sweeps()
                if case == "absent":
                    os.remove(self.path("down.txt"))
                elif case is not None:
                    shutil.copy(os.path.join(CASES, case + ".txt"), self.path("up.txt"))
                result = self.run_script("thr", vdd=vdd)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn(reason, result.stderr)

    def test_peak_name_and_window(self):
        time = np.linspace(0.0, 1e-3, 101)
        vout = np.where(time < 0.5e-3, 0.2, 1.8)
        write_table(self.path("tran.txt"), ["time", "vout"], time, vout)
        figures = self.figures(self.run_script("peak", "--to", "4e-4", "--name", "vout_max_v_late"))
        self.assertEqual(figures, {"vout_max_v_late": 0.2})
        result = self.run_script("peak", "--from", "2e-3")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_sweep(self):
        time, vbat = triangle(5e-3, 2001)
        for setting, (ideal, step) in measure.SWEEP_SETTINGS.items():
            vout = comparator(vbat, ideal, ideal - step)
            if setting == "l80":
                vout = VDD - vout
            write_table(self.path(f"sweep_{setting}.txt"), ["time", "vbat", "vout"],
                        time, vbat, vout)
        figures = self.figures(self.run_script("sweep"))
        self.assertEqual(figures, {"errors": 1, "errors_h17": 0, "errors_h80": 0,
                                   "errors_l17": 0, "errors_l80": 1})

    def test_unknown_kind(self):
        self.assertNotEqual(self.run_script("noise").returncode, 0)


if __name__ == "__main__":
    unittest.main()
