# ----------------------------------------------------------------------------
# test_measure_startup.py    Tests of the start-up bench measurements
# ----------------------------------------------------------------------------

import os
import shutil
import tempfile
import unittest

import numpy as np

from tests.support import CASES as ALL_CASES, measure, printed_figures, run_measure  # noqa: E402

CASES = os.path.join(ALL_CASES, "measure")

VDD = 1.8
RAMP_END = 100e-6


def write_table(path, names, *columns):
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value: .8e}" for value in row) + "\n")


def start_up(rise_at=None, bump=0.0, stop=25.1e-3, count=5021):
    """VOUT after a VDD ramp: a bump at 20 us, then low or a rise at RISE_AT."""
    time = np.linspace(0.0, stop, count)
    vout = bump * np.exp(-((time - 20e-6) / 5e-6) ** 2)
    if rise_at is not None:
        vout = np.where(time >= rise_at, VDD, vout)
    return time, vout


def edges(*moments, stop=25.1e-3, count=5021):
    """VOUT from low, changing level by a 2 us linear edge at each of MOMENTS.

    The corners of the edges are samples as well, so each crossing of VDD/2
    lies exactly at its moment.
    """
    corners = [(0.0, 0.0)]
    level = 0.0
    for moment in moments:
        corners += [(moment - 1e-6, level), (moment + 1e-6, VDD - level)]
        level = VDD - level
    corner_time, corner_vout = zip(*corners)
    time = np.union1d(np.linspace(0.0, stop, count), corner_time)
    return time, np.interp(time, corner_time, corner_vout)


# ============================================================================
# Ready time with VOUT expected low
# ============================================================================

class ReadyLow(unittest.TestCase):

    def test_last_downward_crossing(self):
        figures = measure.ready(*edges(1e-3, 2e-3, 4e-3, 18.2e-3), RAMP_END, VDD, high=False)
        self.assertAlmostEqual(figures["ready_ms"], 18.1, delta=1e-6)

    def test_high_unchanged(self):
        figures = measure.ready(*edges(1e-3, 2e-3, 4e-3), RAMP_END, VDD)
        self.assertAlmostEqual(figures["ready_ms"], 3.9, delta=1e-6)

    def test_never_high(self):
        figures = measure.ready(*start_up(bump=0.15), RAMP_END, VDD, high=False)
        self.assertEqual(figures["ready_ms"], 0.0)

    def test_falls_before_ramp_end(self):
        figures = measure.ready(*edges(20e-6, 60e-6), RAMP_END, VDD, high=False)
        self.assertEqual(figures["ready_ms"], 0.0)

    def test_ends_high(self):
        with self.assertRaises(measure.MeasureError):
            measure.ready(*edges(4e-3), RAMP_END, VDD, high=False)
        with self.assertRaises(measure.MeasureError):
            measure.ready(*edges(4e-3, 18.2e-3), RAMP_END, VDD)


# ============================================================================
# Release of a node during a slow ramp
# ============================================================================

class Release(unittest.TestCase):

    def setUp(self):
        self.time = np.linspace(0.0, 1.025, 10251)
        self.vdd = VDD * np.minimum(self.time, 1.0)

    def test_vdd_at_release(self):
        node = np.where(self.vdd > 1.4, self.vdd, 0.0)
        figures = measure.release(self.time, self.vdd, node)
        self.assertAlmostEqual(figures["vdd_release_v"], 1.4, delta=0.002)

    def test_last_release_counts(self):
        # an early float above half VDD, pulled down, then the real release
        node = np.where(self.vdd > 1.4, self.vdd, 0.0)
        node[(self.vdd > 0.05) & (self.vdd < 0.1)] = self.vdd[(self.vdd > 0.05) & (self.vdd < 0.1)]
        figures = measure.release(self.time, self.vdd, node, name="vdd_dok_v")
        self.assertAlmostEqual(figures["vdd_dok_v"], 1.4, delta=0.002)

    def test_held_to_the_end(self):
        with self.assertRaises(measure.MeasureError):
            measure.release(self.time, self.vdd, np.zeros_like(self.vdd))


# ============================================================================
# Pin currents with VDD off
# ============================================================================

class Unpowered(unittest.TestCase):

    def test_means_and_signs(self):
        time = np.linspace(0.0, 4e-3, 401)
        ivdd = np.where(time < 2e-3, 1e-6, -3e-9)
        ivbat = np.where(time < 2e-3, 1e-6, 40e-9)
        figures = measure.unpowered(time, ivdd, ivbat)
        self.assertAlmostEqual(figures["ivdd_na"], -3.0, delta=0.01)
        self.assertAlmostEqual(figures["ivbat_na"], 40.0, delta=0.1)


# ============================================================================
# Command line
# ============================================================================

class CommandLine(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def path(self, name):
        return os.path.join(self.folder, name)

    def write(self, name, time, vout):
        write_table(self.path(name), ["time", "vout"], time, vout)

    def run_script(self, *arguments):
        return run_measure(self.folder, *arguments, vdd=str(VDD))

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return printed_figures(result.stdout)

    def failed(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_peak_worst_in_both_orders(self):
        self.write("low.txt", *start_up(bump=0.05))
        self.write("high.txt", *start_up(bump=0.15))
        for order in (("low.txt", "high.txt"), ("high.txt", "low.txt")):
            figures = self.figures(self.run_script("peak", "--file", order[0],
                                                   "--file", order[1]))
            self.assertAlmostEqual(figures["vout_max_v"], 0.15, delta=0.002)

    def test_peak_default_file(self):
        self.write("tran.txt", *start_up(bump=0.08))
        figures = self.figures(self.run_script("peak", "--name", "no_ibias_v"))
        self.assertEqual(list(figures), ["no_ibias_v"])
        self.assertAlmostEqual(figures["no_ibias_v"], 0.08, delta=0.002)

    def test_ready_worst_in_both_orders(self):
        self.write("early.txt", *start_up(rise_at=3.1e-3))
        self.write("late.txt", *start_up(rise_at=8.1e-3))
        for order in (("early.txt", "late.txt"), ("late.txt", "early.txt")):
            figures = self.figures(self.run_script("ready", "--ramp-end", str(RAMP_END),
                                                   "--file", order[0], "--file", order[1]))
            self.assertAlmostEqual(figures["ready_ms"], 8.0, delta=0.01)

    def test_ready_fails_if_one_never_rises(self):
        self.write("early.txt", *start_up(rise_at=3.1e-3))
        self.write("low.txt", *start_up())
        self.failed(self.run_script("ready", "--ramp-end", str(RAMP_END),
                                    "--file", "early.txt", "--file", "low.txt"))

    def ready(self, *arguments):
        return self.run_script("ready", "--ramp-end", str(RAMP_END), *arguments)

    def refused(self, result):
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(result.stdout, "")

    def ready_both_orders(self, high_edge):
        """Figures of one high and one low file, given in both orders."""
        self.write("high.txt", *edges(high_edge))
        self.write("low.txt", *edges(4e-3, 18.2e-3))
        return [self.figures(self.ready(*order))
                for order in (("--file", "high.txt", "--low-file", "low.txt"),
                              ("--low-file", "low.txt", "--file", "high.txt"))]

    def test_ready_low_later_than_high(self):
        for figures in self.ready_both_orders(3.1e-3):
            self.assertEqual(list(figures), ["ready_ms"])
            self.assertAlmostEqual(figures["ready_ms"], 18.1, delta=1e-3)

    def test_ready_high_later_than_low(self):
        for figures in self.ready_both_orders(20.1e-3):
            self.assertAlmostEqual(figures["ready_ms"], 20.0, delta=1e-3)

    def test_ready_worst_low_file(self):
        self.write("early.txt", *edges(2e-3, 9.1e-3))
        self.write("late.txt", *edges(4e-3, 18.2e-3))
        for order in (("early.txt", "late.txt"), ("late.txt", "early.txt")):
            figures = self.figures(self.ready("--low-file", order[0], "--low-file", order[1]))
            self.assertAlmostEqual(figures["ready_ms"], 18.1, delta=1e-3)

    def test_ready_low_never_rises(self):
        self.write("high.txt", *edges(8.1e-3))
        self.write("low.txt", *start_up(bump=0.15))
        figures = self.figures(self.ready("--file", "high.txt", "--low-file", "low.txt"))
        self.assertAlmostEqual(figures["ready_ms"], 8.0, delta=1e-3)
        figures = self.figures(self.ready("--low-file", "low.txt"))
        self.assertEqual(figures["ready_ms"], 0.0)

    def test_ready_default_only_without_files(self):
        # tran.txt is the later one, so reading it beside the low file would show
        self.write("tran.txt", *edges(20.1e-3))
        self.write("low.txt", *edges(4e-3, 18.2e-3))
        self.assertAlmostEqual(self.figures(self.ready())["ready_ms"], 20.0, delta=1e-3)
        self.assertAlmostEqual(self.figures(self.ready("--low-file", "low.txt"))["ready_ms"],
                               18.1, delta=1e-3)

    def test_ready_low_ends_high_fails(self):
        self.write("high.txt", *edges(3.1e-3))
        self.write("stuck.txt", *edges(4e-3))
        self.refused(self.ready("--file", "high.txt", "--low-file", "stuck.txt"))
        self.refused(self.ready("--low-file", "stuck.txt"))

    def test_ready_low_missing_fails(self):
        self.write("high.txt", *edges(3.1e-3))
        self.refused(self.ready("--file", "high.txt", "--low-file", "absent.txt"))

    def test_ready_low_garbled_fails(self):
        self.write("high.txt", *edges(3.1e-3))
        source = os.path.join(CASES, "ready_low_garbled.txt")
        shutil.copy(source, self.path("garbled.txt"))
        self.refused(self.ready("--file", "high.txt", "--low-file", "garbled.txt"))

        # the same file with the field repaired is read
        with open(source) as handle:
            repaired = handle.read().replace("abc", "0.00000000e+00")
        with open(self.path("repaired.txt"), "w") as handle:
            handle.write(repaired)
        figures = self.figures(self.ready("--low-file", "repaired.txt"))
        self.assertAlmostEqual(figures["ready_ms"], 0.025, delta=1e-4)

    def test_missing_file_fails(self):
        self.write("present.txt", *start_up(bump=0.05))
        self.failed(self.run_script("peak", "--file", "present.txt", "--file", "absent.txt"))
        self.failed(self.run_script("peak", "--file", "absent.txt", "--file", "present.txt"))
        self.failed(self.run_script("ready", "--ramp-end", str(RAMP_END),
                                    "--file", "absent.txt"))
        self.failed(self.run_script("release", "--node", "rel", "--file", "absent.txt"))
        self.failed(self.run_script("unpowered"))

    def test_garbled_file_fails(self):
        shutil.copy(os.path.join(CASES, "nan_value.txt"), self.path("garbled.txt"))
        self.write("present.txt", *start_up(bump=0.05))
        self.failed(self.run_script("peak", "--file", "present.txt", "--file", "garbled.txt"))

    def test_release_reads_one_file(self):
        time = np.linspace(0.0, 1.025, 10251)
        vdd = VDD * np.minimum(time, 1.0)
        rel = np.where(vdd > 1.5, vdd, 0.0)
        write_table(self.path("slow.txt"), ["time", "vout", "vdd", "rel"],
                    time, 0 * time, vdd, rel)
        figures = self.figures(self.run_script("release", "--node", "rel", "--file", "slow.txt"))
        self.assertAlmostEqual(figures["vdd_release_v"], 1.5, delta=0.002)
        self.failed(self.run_script("release", "--node", "rel"))
        self.failed(self.run_script("release", "--node", "rel",
                                    "--file", "slow.txt", "--file", "slow.txt"))
        self.failed(self.run_script("release", "--node", "dok", "--file", "slow.txt"))

    def test_unpowered_signs(self):
        time = np.linspace(0.0, 4e-3, 401)
        write_table(self.path("unpowered.txt"), ["time", "ivdd", "ivbat"],
                    time, np.full_like(time, 2e-9), np.full_like(time, 39e-9))
        figures = self.figures(self.run_script("unpowered"))
        self.assertAlmostEqual(figures["ivdd_na"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["ivbat_na"], 39.0, delta=0.1)


if __name__ == "__main__":
    unittest.main()
