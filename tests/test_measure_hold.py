# ----------------------------------------------------------------------------
# test_measure_hold.py    Tests of the VOUT hold measurement
# ----------------------------------------------------------------------------

import os
import unittest

import numpy as np

from tests.support import CASES, copy_case, measure, printed_figures, run_measure

# name of the simulator output in a run folder
RUN_LOG = "run.log"

VDD = 1.8
PINS = {
    (8, 0, 1): (1, 1, 1, 0, 0, 0, 1),
    (1, 7, 1): (0, 0, 0, 1, 1, 1, 1),
    (1, 7, 0): (0, 0, 0, 1, 1, 1, 0),
    (8, 0, 0): (1, 1, 1, 0, 0, 0, 0),
    (1, 0, 1): (0, 0, 0, 0, 0, 0, 1),
}

# code sequences and edges of the code_change bench
ABOVE = [(8, 0, 1), (1, 7, 1), (8, 0, 1)]
ABOVE_EDGES = (1e-3, 11e-3)
ABOVE_STOP = 51e-3
BELOW = [(8, 0, 1), (1, 7, 1), (8, 0, 1), (1, 0, 1), (1, 7, 1),
         (1, 0, 1), (1, 7, 0), (1, 7, 1), (1, 7, 0)]
BELOW_EDGES = (1e-3, 16e-3, 56e-3, 101e-3, 141e-3, 186e-3, 226e-3, 241e-3)
BELOW_STOP = 256e-3
# the change to (1,7) low, and the range flips after it
FOLLOW = BELOW_EDGES[5]
FLIPS = BELOW_EDGES[6:]


def run(codes, edges, vout, stop):
    """Time, pins and VOUT through CODES, one change at each of EDGES."""
    edges = edges[:len(codes) - 1]
    marks = [edge + shift for edge in edges for shift in (0.0, 10e-9)]
    time = np.unique(np.concatenate([np.linspace(0.0, stop, 4001), marks]))
    pins = np.outer(PINS[codes[0]], np.full(len(time), VDD))
    for edge, code in zip(edges, codes[1:]):
        after = time > edge
        pins[:, after] = np.outer(PINS[code], np.full(after.sum(), VDD))
    return time, list(pins), vout(time)


def bump(time, centre, height):
    return height * np.exp(-((time - centre) / 1e-3) ** 2)


def above(dips=(0.05,), codes=ABOVE):
    centres = (5e-3, 30e-3)
    return run(codes, ABOVE_EDGES, lambda time: VDD - sum(
        bump(time, centre, dip) for centre, dip in zip(centres, dips)), ABOVE_STOP)


def below(peaks=(0.03,), follow=30e-3, codes=BELOW):
    """VOUT low with bumps at PEAKS, high FOLLOW after the change to (1,7)
    low, low after the first range flip and high after the second."""
    centres = (40e-3, 150e-3)

    def vout(time):
        level = sum(bump(time, centre, peak) for centre, peak in zip(centres, peaks))
        if follow is not None:
            high = (time >= FOLLOW + follow) & (time < FLIPS[0] + 1e-4)
            level = level + np.where(high | (time >= FLIPS[1] + 1e-4), VDD, 0.0)
        return level
    return run(codes, BELOW_EDGES, vout, BELOW_STOP)


# ============================================================================
# VOUT through code changes
# ============================================================================

class Hold(unittest.TestCase):

    def test_known_answer(self):
        figures = measure.vout_hold(above(), below(), VDD)
        self.assertAlmostEqual(figures["above_droop_v"], 0.05, delta=1e-4)
        self.assertAlmostEqual(figures["below_peak_v"], 0.03, delta=1e-4)
        self.assertAlmostEqual(figures["follow_ms"], 30.0, delta=0.05)

    def test_worst_dip_in_both_orders(self):
        for dips in ((0.02, 0.07), (0.07, 0.02)):
            figures = measure.vout_hold(above(dips), below(), VDD)
            self.assertAlmostEqual(figures["above_droop_v"], 0.07, delta=1e-4)

    def test_worst_peak_in_both_orders(self):
        for peaks in ((0.01, 0.04), (0.04, 0.01)):
            figures = measure.vout_hold(above(), below(peaks), VDD)
            self.assertAlmostEqual(figures["below_peak_v"], 0.04, delta=1e-4)

    def test_output_forced_low_reads_as_full_droop(self):
        time, pins, _ = above()
        vout = np.where((time > 1e-3) & (time < 4.4e-3), 0.0, VDD)
        figures = measure.vout_hold((time, pins, vout), below(), VDD)
        self.assertAlmostEqual(figures["above_droop_v"], VDD, delta=1e-6)

    def test_early_rise_counts_before_the_follow_change(self):
        time, pins, vout = below()
        vout = np.where((time > 170e-3) & (time < 175e-3), VDD, vout)
        figures = measure.vout_hold(above(), (time, pins, vout), VDD)
        self.assertAlmostEqual(figures["below_peak_v"], VDD, delta=1e-6)
        self.assertAlmostEqual(figures["follow_ms"], 30.0, delta=0.05)

    def test_high_at_the_follow_change_is_not_a_follow(self):
        time, pins, vout = below(follow=None)
        vout = np.where(time > 180e-3, VDD, vout)
        with self.assertRaisesRegex(measure.MeasureError, "does not follow"):
            measure.vout_hold(above(), (time, pins, vout), VDD)

    def test_never_follows(self):
        with self.assertRaisesRegex(measure.MeasureError, "does not follow"):
            measure.vout_hold(above(), below(follow=None), VDD)

    def test_rise_after_a_range_flip_is_not_a_follow(self):
        time, pins, _ = below(follow=None)
        vout = np.where(time > FLIPS[1] + 1e-4, VDD, 0.0)
        with self.assertRaisesRegex(measure.MeasureError, "does not follow"):
            measure.vout_hold(above(), (time, pins, vout), VDD)

    def test_follow_that_falls_before_the_flip_fails(self):
        time, pins, vout = below()
        vout = np.where((time > FOLLOW + 35e-3) & (time < FLIPS[0] + 1e-4), 0.0, vout)
        with self.assertRaisesRegex(measure.MeasureError, "does not follow"):
            measure.vout_hold(above(), (time, pins, vout), VDD)

    def test_falling_edge_is_not_a_follow(self):
        time, pins, _ = below(follow=None)
        vout = np.where((time > 180e-3) & (time < 215e-3), VDD, 0.0)
        with self.assertRaisesRegex(measure.MeasureError, "does not follow"):
            measure.vout_hold(above(), (time, pins, vout), VDD)

    def test_wrong_code_sequence(self):
        with self.assertRaisesRegex(measure.MeasureError, "below: codes"):
            measure.vout_hold(above(), below(codes=BELOW[:-1] + [(8, 0, 0)]), VDD)
        with self.assertRaisesRegex(measure.MeasureError, "below: codes"):
            measure.vout_hold(above(), below(codes=BELOW[:4]), VDD)
        with self.assertRaisesRegex(measure.MeasureError, "above: codes"):
            measure.vout_hold(above(codes=[(8, 0, 1), (1, 7, 0), (8, 0, 1)]), below(), VDD)
        with self.assertRaisesRegex(measure.MeasureError, "above: codes"):
            measure.vout_hold(below(), below(), VDD)

    def test_pin_between_rails(self):
        time, pins, vout = above()
        pins[3] = np.where(time > 30e-3, VDD / 2 + 0.1, pins[3])
        with self.assertRaises(measure.MeasureError):
            measure.vout_hold((time, pins, vout), below(), VDD)


# ============================================================================
# Command line
# ============================================================================

class CommandLine(unittest.TestCase):

    def copy_of(self, name):
        return copy_case(self, name)

    def failed(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_known_answer(self):
        result = run_measure(self.copy_of("hold_known"), "hold", vdd=str(VDD))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed_figures(result.stdout)
        self.assertEqual(list(figures), ["above_droop_v", "below_peak_v", "follow_ms"])
        self.assertAlmostEqual(figures["above_droop_v"], 0.05, delta=2e-4)
        self.assertAlmostEqual(figures["below_peak_v"], 0.03, delta=2e-4)
        self.assertAlmostEqual(figures["follow_ms"], 30.0, delta=0.6)

    def test_transient_op_fallback_fails(self):
        self.failed(run_measure(self.copy_of("hold_fallback"), "hold", vdd=str(VDD)))

    def test_garbled_file_fails(self):
        self.failed(run_measure(self.copy_of("hold_garbled"), "hold", vdd=str(VDD)))

    def test_missing_file_fails(self):
        for filename in ("above.txt", "below.txt", RUN_LOG):
            folder = self.copy_of("hold_known")
            os.remove(os.path.join(folder, filename))
            self.failed(run_measure(folder, "hold", vdd=str(VDD)))

    def test_missing_supply_fails(self):
        self.failed(run_measure(self.copy_of("hold_known"), "hold", vdd=None))


if __name__ == "__main__":
    unittest.main()
