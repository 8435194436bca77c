# ----------------------------------------------------------------------------
# test_measure_settle.py    Tests of the code-change settling measurement
# ----------------------------------------------------------------------------

import os
import unittest

import numpy as np

from tests.support import CASES, copy_case, measure, printed_figures, run_measure

VDD = 1.8
FINALS = ("--final", "dc_80h.txt", "--final", "dc_17h.txt")

# pin levels I[2:0] J[2:0] RNG and settled vfvs, vtap of each code
CODES = {
    (8, 0, 1): ((1, 1, 1, 0, 0, 0, 1), 0.5,   0.3333),
    (1, 7, 1): ((0, 0, 0, 1, 1, 1, 1), 0.112, 0.3333),
    (8, 0, 0): ((1, 1, 1, 0, 0, 0, 0), 0.5,   0.6667),
}


def ramp_down(time, start, offset, length):
    """OFFSET at START, falling linearly to zero over LENGTH."""
    return offset * np.clip(1 - (time - start) / length, 0, 1) * (time >= start)


def sequence(codes, moves, hold=5e-3, lead=1e-3):
    """Waveforms through CODES, each change followed by a linear approach.

    MOVES holds one (offset, length) of vfvs per change: vfvs starts OFFSET
    away from the new settled level and reaches it after LENGTH, so it enters
    the 1 mV band after LENGTH * (1 - 1 mV / |OFFSET|).
    """
    edges = [lead + hold * number for number in range(len(codes) - 1)]
    stop = edges[-1] + hold
    marks = [edge + shift for edge in edges for shift in (0.0, 10e-9)]
    time = np.unique(np.concatenate([np.linspace(0.0, stop, 2001), marks]))

    pins = np.outer(CODES[codes[0]][0], np.full(len(time), VDD))
    vfvs = np.full(len(time), CODES[codes[0]][1])
    vtap = np.full(len(time), CODES[codes[0]][2])
    for edge, code, (offset, length) in zip(edges, codes[1:], moves):
        after = time >= edge
        pins[:, after] = np.outer(CODES[code][0], np.full(after.sum(), VDD))
        vfvs = np.where(after, CODES[code][1] + ramp_down(time, edge, offset, length), vfvs)
        vtap = np.where(after, CODES[code][2], vtap)
    finals = {code: {"vfvs": vfvs_final, "vtap": vtap_final}
              for code, (_, vfvs_final, vtap_final) in CODES.items()}
    return time, list(pins), {"vfvs": vfvs, "vtap": vtap}, finals


def expected_ms(offset, length):
    return length * (1 - 1e-3 / abs(offset)) * 1e3


# ============================================================================
# Settling after code changes
# ============================================================================

class Settle(unittest.TestCase):

    def test_known_answer_from_above_and_below(self):
        waves = sequence([(8, 0, 1), (1, 7, 1), (8, 0, 1)], [(0.388, 3e-3), (-0.388, 1.5e-3)])
        figures = measure.settle(*waves, VDD)
        self.assertAlmostEqual(figures["settle_80h_17h_ms"], expected_ms(0.388, 3e-3), delta=0.005)
        self.assertAlmostEqual(figures["settle_17h_80h_ms"], expected_ms(0.388, 1.5e-3), delta=0.005)
        self.assertAlmostEqual(figures["settle_max_ms"], expected_ms(0.388, 3e-3), delta=0.005)

    def test_worst_in_both_orders(self):
        for slow, fast in ((4e-3, 1e-3), (1e-3, 4e-3)):
            waves = sequence([(8, 0, 1), (1, 7, 1), (8, 0, 1)], [(0.2, slow), (-0.2, fast)])
            figures = measure.settle(*waves, VDD)
            self.assertAlmostEqual(figures["settle_max_ms"], expected_ms(0.2, 4e-3), delta=0.005)

    def test_repeated_transition_keeps_the_worse(self):
        codes = [(8, 0, 1), (1, 7, 1), (8, 0, 1), (1, 7, 1), (8, 0, 1)]
        for first, second in ((3e-3, 1e-3), (1e-3, 3e-3)):
            moves = [(0.1, first), (-0.1, 0.5e-3), (0.1, second), (-0.1, 0.5e-3)]
            figures = measure.settle(*sequence(codes, moves), VDD)
            self.assertAlmostEqual(figures["settle_80h_17h_ms"], expected_ms(0.1, 3e-3), delta=0.005)
            self.assertAlmostEqual(figures["settle_17h_80h_ms"], expected_ms(0.1, 0.5e-3), delta=0.005)

    def test_range_flip_moves_the_tap(self):
        time, pins, nodes, finals = sequence([(8, 0, 1), (8, 0, 0)], [(0.0, 1e-3)])
        edge = 1e-3
        nodes["vtap"] = np.where(time >= edge, 0.6667 + ramp_down(time, edge, -0.3334, 0.5e-3),
                                 nodes["vtap"])
        figures = measure.settle(time, pins, nodes, finals, VDD)
        self.assertEqual(figures["settle_80h_80l_ms"], 0.0)
        self.assertAlmostEqual(figures["tap_settle_80h_80l_ms"], expected_ms(0.3334, 0.5e-3),
                               delta=0.005)
        self.assertEqual(figures["settle_max_ms"], figures["tap_settle_80h_80l_ms"])

    def test_never_settles(self):
        waves = sequence([(8, 0, 1), (1, 7, 1)], [(0.3, 8e-3)])
        with self.assertRaisesRegex(measure.MeasureError, "still"):
            measure.settle(*waves, VDD)

    def test_failure_names_every_unsettled_window(self):
        waves = sequence([(8, 0, 1), (1, 7, 1), (8, 0, 1)], [(0.3, 8e-3), (-0.3, 8e-3)])
        with self.assertRaisesRegex(measure.MeasureError, "80h to 17h.*17h to 80h"):
            measure.settle(*waves, VDD)

    def test_settles_too_late_in_the_window(self):
        waves = sequence([(8, 0, 1), (1, 7, 1)], [(0.3, 4.5e-3)])
        with self.assertRaisesRegex(measure.MeasureError, "less than"):
            measure.settle(*waves, VDD)

    def test_not_settled_before_the_first_change(self):
        time, pins, nodes, finals = sequence([(8, 0, 1), (1, 7, 1)], [(0.1, 1e-3)])
        nodes["vfvs"] = nodes["vfvs"] + 0.01 * (time < 1e-3)
        with self.assertRaisesRegex(measure.MeasureError, "first code change"):
            measure.settle(time, pins, nodes, finals, VDD)

    def test_code_without_operating_point(self):
        time, pins, nodes, finals = sequence([(8, 0, 1), (1, 7, 1)], [(0.1, 1e-3)])
        del finals[(1, 7, 1)]
        with self.assertRaisesRegex(measure.MeasureError, "17h"):
            measure.settle(time, pins, nodes, finals, VDD)

    def test_pin_between_rails(self):
        time, pins, nodes, finals = sequence([(8, 0, 1), (1, 7, 1)], [(0.1, 1e-3)])
        pins[6] = np.where(time > 3e-3, VDD / 2 + 0.1, pins[6])
        with self.assertRaises(measure.MeasureError):
            measure.settle(time, pins, nodes, finals, VDD)

    def test_no_code_change(self):
        time, pins, nodes, finals = sequence([(8, 0, 1), (1, 7, 1)], [(0.1, 1e-3)])
        pins = [np.full(len(time), values[0]) for values in pins]
        with self.assertRaisesRegex(measure.MeasureError, "never changes"):
            measure.settle(time, pins, nodes, finals, VDD)


# ============================================================================
# Command line
# ============================================================================

class CommandLine(unittest.TestCase):

    def run_case(self, name, *arguments):
        return run_measure(self.copy_of(name), "settle", *arguments, vdd=str(VDD))

    def failed(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def copy_of(self, name):
        return copy_case(self, name)

    def test_known_answer(self):
        result = self.run_case("settle_known", *FINALS)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed_figures(result.stdout)
        self.assertEqual(list(figures), ["settle_80h_17h_ms", "tap_settle_80h_17h_ms",
                                         "settle_17h_80h_ms", "tap_settle_17h_80h_ms",
                                         "settle_max_ms"])
        self.assertAlmostEqual(figures["settle_80h_17h_ms"], expected_ms(0.388, 3e-3), delta=0.002)
        self.assertAlmostEqual(figures["settle_17h_80h_ms"], expected_ms(0.388, 1.5e-3), delta=0.002)
        self.assertAlmostEqual(figures["tap_settle_17h_80h_ms"], 0.16, delta=0.002)
        self.assertAlmostEqual(figures["settle_max_ms"], expected_ms(0.388, 3e-3), delta=0.002)

    def test_named_transient(self):
        folder = self.copy_of("settle_known")
        os.rename(os.path.join(folder, "tran.txt"), os.path.join(folder, "below.txt"))
        result = run_measure(folder, "settle", "--file", "below.txt", *FINALS, vdd=str(VDD))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed_figures(result.stdout)
        self.assertAlmostEqual(figures["settle_max_ms"], expected_ms(0.388, 3e-3), delta=0.002)
        self.failed(run_measure(folder, "settle", *FINALS, vdd=str(VDD)))

    def test_never_settling_window_fails(self):
        self.failed(self.run_case("settle_never", *FINALS))

    def test_transient_op_fallback_fails(self):
        self.failed(self.run_case("settle_fallback", *FINALS))

    def test_garbled_transient_fails(self):
        self.failed(self.run_case("settle_garbled", *FINALS))

    def test_missing_operating_point_file_fails(self):
        self.failed(self.run_case("settle_known", *FINALS, "--final", "dc_10h.txt"))

    def test_missing_operating_point_code_fails(self):
        self.failed(self.run_case("settle_known", "--final", "dc_80h.txt"))

    def test_no_operating_point_given_fails(self):
        self.failed(self.run_case("settle_known"))

    def test_missing_log_fails(self):
        folder = self.copy_of("settle_known")
        os.remove(os.path.join(folder, "run.log"))
        self.failed(run_measure(folder, "settle", *FINALS, vdd=str(VDD)))

    def test_missing_transient_fails(self):
        folder = self.copy_of("settle_known")
        os.remove(os.path.join(folder, "tran.txt"))
        self.failed(run_measure(folder, "settle", *FINALS, vdd=str(VDD)))

    def test_same_code_twice_fails(self):
        self.failed(self.run_case("settle_known", *FINALS, "--final", "dc_80h.txt"))


if __name__ == "__main__":
    unittest.main()
