# ----------------------------------------------------------------------------
# test_measure_ripple.py    Tests of the supply ripple measurement
# ----------------------------------------------------------------------------

import os
import unittest

import numpy as np

from tests.support import CASES, copy_case, measure, printed_figures, run_measure

QUIET = 0.2e-3
ARGUMENTS = ("--quiet", "0.2e-3", "--burst", "fast", "1.2e-3", "--burst", "slow", "2.2e-3")
VFVS = 0.46875


def waves(stop=1.2e-3, frequency=1e5, swing=19e-3, shift=0.8e-3, step=2.5e-6):
    """VDD with one burst from QUIET to STOP, VOUT held, and VFVS that swings
    SWING peak-to-peak and settles SHIFT above its quiet level over the
    burst's second half."""
    time = np.linspace(0.0, stop, int(round(stop / step)) + 1)
    burst = time >= QUIET
    vdd = 1.7 + 30e-3 * np.sin(2 * np.pi * frequency * time) * burst
    vfvs = VFVS + swing / 2 * np.sin(2 * np.pi * frequency * time) * burst
    vfvs += shift * (time >= QUIET + 0.4 * (stop - QUIET))
    return time, vdd, np.zeros_like(time), vdd.copy(), vfvs, vfvs.copy()


def write_table(path, names, *columns):
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value: .10e}" for value in row) + "\n")


# ============================================================================
# Figures
# ============================================================================

class Ripple(unittest.TestCase):

    def test_known_answer(self):
        figures = measure.ripple(*waves(), QUIET, 1.2e-3)
        self.assertEqual(figures["vout_errors"], 0)
        self.assertAlmostEqual(figures["vfvs_pp_mv"], 19.8, delta=0.05)
        self.assertAlmostEqual(figures["vfvs_shift_mv"], 0.8, delta=0.01)

    def test_falling_mean_keeps_its_sign(self):
        figures = measure.ripple(*waves(shift=-3e-3), QUIET, 1.2e-3)
        self.assertAlmostEqual(figures["vfvs_shift_mv"], -3.0, delta=0.01)

    def test_worst_detector_in_both_orders(self):
        time, vdd, vout_low, vout_high, vfvs, _ = waves()
        other = waves(swing=40e-3, shift=-5e-3)[4]
        for first, second in ((vfvs, other), (other, vfvs)):
            figures = measure.ripple(time, vdd, vout_low, vout_high, first, second, QUIET, 1.2e-3)
            self.assertAlmostEqual(figures["vfvs_pp_mv"], 45.0, delta=0.05)
            self.assertAlmostEqual(figures["vfvs_shift_mv"], -5.0, delta=0.01)

    def test_edge_of_the_low_detector(self):
        time, vdd, vout_low, vout_high, vfvs_low, vfvs_high = waves()
        vout_low = np.where((time > 0.5e-3) & (time < 0.6e-3), vdd, vout_low)
        figures = measure.ripple(time, vdd, vout_low, vout_high, vfvs_low, vfvs_high, QUIET, 1.2e-3)
        self.assertEqual(figures["vout_errors"], 2)

    def test_edge_of_the_high_detector(self):
        time, vdd, vout_low, vout_high, vfvs_low, vfvs_high = waves()
        vout_high = np.where(time > 1.0e-3, 0.0, vout_high)
        figures = measure.ripple(time, vdd, vout_low, vout_high, vfvs_low, vfvs_high, QUIET, 1.2e-3)
        self.assertEqual(figures["vout_errors"], 1)

    def test_swapped_levels_count_from_the_start(self):
        time, vdd, vout_low, vout_high, vfvs_low, vfvs_high = waves()
        figures = measure.ripple(time, vdd, vout_high, vout_low, vfvs_low, vfvs_high, QUIET, 1.2e-3)
        self.assertEqual(figures["vout_errors"], 2)

    def test_run_ending_early(self):
        columns = [wave[:400] for wave in waves()]
        with self.assertRaises(measure.MeasureError):
            measure.ripple(*columns, QUIET, 1.2e-3)

    def test_burst_before_the_quiet_end(self):
        with self.assertRaises(measure.MeasureError):
            measure.ripple(*waves(), QUIET, 0.1e-3)


class Bursts(unittest.TestCase):

    def test_totals_in_both_orders(self):
        small = {"vout_errors": 0, "vfvs_pp_mv": 2.0, "vfvs_shift_mv": -0.5}
        large = {"vout_errors": 3, "vfvs_pp_mv": 20.0, "vfvs_shift_mv": 0.3}
        for order in (("fast", small), ("slow", large)), (("fast", large), ("slow", small)):
            figures = measure.ripple_bursts(dict(order))
            self.assertEqual(figures["vout_errors"], 3)
            self.assertEqual(figures["vfvs_pp_mv"], 20.0)
            self.assertEqual(figures["vfvs_shift_mv"], -0.5)
        self.assertEqual(figures["vfvs_pp_fast_mv"], 20.0)
        self.assertEqual(figures["vout_errors_slow"], 0)

    def test_no_burst(self):
        with self.assertRaises(measure.MeasureError):
            measure.ripple_bursts({})


# ============================================================================
# Command line
# ============================================================================

class CommandLine(unittest.TestCase):

    def copy_of(self, name):
        return copy_case(self, name)

    def run_case(self, name, *arguments):
        return run_measure(self.copy_of(name), "ripple", *arguments)

    def failed(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_known_answer(self):
        result = self.run_case("ripple_known", *ARGUMENTS)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed_figures(result.stdout)
        self.assertEqual(figures["vout_errors"], 0)
        self.assertAlmostEqual(figures["vfvs_pp_fast_mv"], 19.8, delta=0.1)
        self.assertAlmostEqual(figures["vfvs_pp_slow_mv"], 22.3, delta=0.1)
        self.assertAlmostEqual(figures["vfvs_shift_fast_mv"], 0.8, delta=0.02)
        self.assertAlmostEqual(figures["vfvs_pp_mv"], 22.3, delta=0.1)
        self.assertAlmostEqual(figures["vfvs_shift_mv"], 2.3, delta=0.02)

    def test_transient_op_fallback_fails(self):
        self.failed(self.run_case("ripple_fallback", *ARGUMENTS))

    def test_garbled_data_fails(self):
        self.failed(self.run_case("ripple_garbled", *ARGUMENTS))

    def test_missing_data_fails(self):
        folder = self.copy_of("ripple_known")
        os.remove(os.path.join(folder, "slow.txt"))
        self.failed(run_measure(folder, "ripple", *ARGUMENTS))

    def test_missing_log_fails(self):
        folder = self.copy_of("ripple_known")
        os.remove(os.path.join(folder, "run.log"))
        self.failed(run_measure(folder, "ripple", *ARGUMENTS))

    def test_missing_burst_times_fail(self):
        self.failed(self.run_case("ripple_known", "--quiet", "0.2e-3"))

    def test_burst_end_past_the_data_fails(self):
        self.failed(self.run_case("ripple_known", "--quiet", "0.2e-3", "--burst", "slow", "3.2e-3"))

    def test_same_burst_twice_fails(self):
        self.failed(self.run_case("ripple_known", *ARGUMENTS, "--burst", "fast", "1.2e-3"))


if __name__ == "__main__":
    unittest.main()
