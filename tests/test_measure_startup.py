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
