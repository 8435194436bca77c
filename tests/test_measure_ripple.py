# ----------------------------------------------------------------------------
# test_measure_ripple.py    Tests of the supply ripple measurement and bench
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import tempfile
import unittest

import numpy as np

from tests.support import ROOT, measure

QUIET = 0.2e-3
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


class Side(unittest.TestCase):

    def test_each_side_wants_its_own_level(self):
        time, vdd, vout_low, vout_high, vfvs, _ = waves()
        below = measure.ripple_side(time, vdd, vout_low, vfvs, QUIET, 1.2e-3, above=False)
        above = measure.ripple_side(time, vdd, vout_high, vfvs, QUIET, 1.2e-3, above=True)
        self.assertEqual((below["vout_errors"], above["vout_errors"]), (0, 0))
        wrong_low = measure.ripple_side(time, vdd, vout_high, vfvs, QUIET, 1.2e-3, above=False)
        wrong_high = measure.ripple_side(time, vdd, vout_low, vfvs, QUIET, 1.2e-3, above=True)
        self.assertEqual((wrong_low["vout_errors"], wrong_high["vout_errors"]), (1, 1))

    def test_sides_in_both_orders(self):
        small = {"vout_errors": 1, "vfvs_pp_mv": 2.0, "vfvs_shift_mv": -4.0}
        large = {"vout_errors": 2, "vfvs_pp_mv": 20.0, "vfvs_shift_mv": 0.3}
        for order in ([small, large], [large, small]):
            figures = measure.ripple_sides(order)
            self.assertEqual(figures["vout_errors"], 3)
            self.assertEqual(figures["vfvs_pp_mv"], 20.0)
            self.assertEqual(figures["vfvs_shift_mv"], -4.0)

    def test_no_side(self):
        with self.assertRaises(measure.MeasureError):
            measure.ripple_sides([])


# ============================================================================
# The bench's two runs
# ============================================================================

SCRIPT = os.path.join(ROOT, "tools", "ripple_bench.py")
specification = importlib.util.spec_from_file_location("ripple_bench", SCRIPT)
ripple_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ripple_bench)

BURSTS = (("fast", 1.2e-3), ("slow", 2.2e-3))


class Bench(unittest.TestCase):
    """ripple_bench.figures on tables written as the deck writes them, with
    each side on its own time base."""

    def write_runs(self, high_edge=False):
        works = {}
        for side, step in (("low", 2.5e-6), ("high", 2.0e-6)):
            folder = tempfile.mkdtemp()
            self.addCleanup(shutil.rmtree, folder)
            for burst, stop, swing, shift in (("fast", 1.2e-3, 19e-3, 0.8e-3),
                                              ("slow", 2.2e-3, 20e-3, 2.3e-3)):
                time, vdd, vout_low, vout_high, vfvs, _ = waves(stop, swing=swing, shift=shift,
                                                                step=step)
                vout = vout_low if side == "low" else vout_high
                if high_edge and side == "high" and burst == "slow":
                    vout = np.where(time > 1.5e-3, 0.0, vout)
                write_table(os.path.join(folder, f"{burst}.txt"),
                            ["time", "vdd", "vout", "vfvs"], time, vdd, vout, vfvs)
            works[side] = folder
        return works

    def test_known_answer(self):
        figures = ripple_bench.figures(self.write_runs(), QUIET, BURSTS)
        self.assertEqual(figures["vout_errors"], 0)
        self.assertAlmostEqual(figures["vfvs_pp_fast_mv"], 19.8, delta=0.1)
        self.assertAlmostEqual(figures["vfvs_pp_slow_mv"], 22.3, delta=0.1)
        self.assertAlmostEqual(figures["vfvs_shift_fast_mv"], 0.8, delta=0.02)
        self.assertAlmostEqual(figures["vfvs_pp_mv"], 22.3, delta=0.1)
        self.assertAlmostEqual(figures["vfvs_shift_mv"], 2.3, delta=0.02)

    def test_edge_on_one_side(self):
        figures = ripple_bench.figures(self.write_runs(high_edge=True), QUIET, BURSTS)
        self.assertEqual(figures["vout_errors_slow"], 1)
        self.assertEqual(figures["vout_errors_fast"], 0)
        self.assertEqual(figures["vout_errors"], 1)

    def test_missing_table_fails(self):
        works = self.write_runs()
        os.remove(os.path.join(works["high"], "slow.txt"))
        with self.assertRaises(ripple_bench.MeasureError):
            ripple_bench.figures(works, QUIET, BURSTS)

    def test_garbled_table_fails(self):
        works = self.write_runs()
        path = os.path.join(works["low"], "fast.txt")
        with open(path) as handle:
            lines = handle.read().splitlines()
        lines[200] = lines[200].replace("e-0", "x-0", 1)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with self.assertRaises(ripple_bench.MeasureError):
            ripple_bench.figures(works, QUIET, BURSTS)

    def test_burst_end_past_the_data_fails(self):
        with self.assertRaises(ripple_bench.MeasureError):
            ripple_bench.figures(self.write_runs(), QUIET, (("slow", 3.2e-3),))

    def test_transient_op_fallback_fails(self):
        with self.assertRaises(ripple_bench.RunError):
            ripple_bench.spice_run.check_log("ripple_low", "Note: Transient op started\n")


if __name__ == "__main__":
    unittest.main()
