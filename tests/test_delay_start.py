# ----------------------------------------------------------------------------
# test_delay_start.py    Delay measurement on real bench waveforms
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from tests.support import SCRIPT, measure  # noqa: E402

VDD = 1.8


# ============================================================================
# Bench waveforms
# ============================================================================

def ramp(trip_rise=1.81, trip_fall=1.79, rise_us=120.0, fall_us=60.0):
    """VBAT 0 to 5.0 V and down to 1.0 V at 1 V/ms, 1 us samples.

    VOUT follows an ideal comparator with the given trips and delays.
    """
    time = np.arange(0, 9251) * 1e-6
    vbat = np.interp(time, [0, 50e-6, 5.05e-3, 5.25e-3, 9.25e-3], [0, 0, 5.0, 5.0, 1.0])
    rise_at = 50e-6 + trip_rise * 1e-3 + rise_us * 1e-6
    fall_at = 5.25e-3 + (5.0 - trip_fall) * 1e-3 + fall_us * 1e-6
    vout = np.where((time > rise_at) & (time < fall_at), VDD, 0.0)
    return time, vbat, vout


def write_run(folder, time, vbat, vout, trip_rise=1.81, trip_fall=1.79):
    sweep = np.linspace(1.70, 1.90, 501)
    tables = {
        "dc_up.txt":   (sweep, np.where(sweep > trip_rise, VDD, 0.0)),
        "dc_down.txt": (sweep[::-1], np.where(sweep[::-1] > trip_fall, VDD, 0.0)),
    }
    for name, (x, y) in tables.items():
        np.savetxt(os.path.join(folder, name), np.column_stack([x, y]),
                   header="vbat vout", comments=" ")
    np.savetxt(os.path.join(folder, "tran.txt"), np.column_stack([time, vbat, vout]),
               header="time vbat vout", comments=" ")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, "delay", "--dir", folder, "--vdd", str(VDD)],
                          capture_output=True, text=True)


# ============================================================================
# Measurements
# ============================================================================

class DelayFromZero(unittest.TestCase):

    def test_unequal_edges(self):
        for rise_us, fall_us in ((120.0, 60.0), (60.0, 120.0)):
            with self.subTest(rise_us=rise_us):
                figures = measure.delay(1.81, 1.79, *ramp(rise_us=rise_us, fall_us=fall_us), VDD)
                self.assertAlmostEqual(figures["rise_us"], rise_us, delta=1.0)
                self.assertAlmostEqual(figures["fall_us"], fall_us, delta=1.0)

    def test_swapped_trips_move_both_edges(self):
        figures = measure.delay(1.79, 1.81, *ramp(), VDD)
        self.assertAlmostEqual(figures["rise_us"], 140.0, delta=1.0)
        self.assertAlmostEqual(figures["fall_us"], 80.0, delta=1.0)

    def test_vout_high_at_start(self):
        time, vbat, vout = ramp()
        vout[:20] = VDD
        with self.assertRaises(measure.MeasureError):
            measure.delay(1.81, 1.79, time, vbat, vout, VDD)


class DelayCommand(unittest.TestCase):

    def test_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, *ramp())
            result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(lines["rise_us"]), 120.0, delta=1.0)
        self.assertAlmostEqual(float(lines["fall_us"]), 60.0, delta=1.0)
        self.assertAlmostEqual(float(lines["trip_rise_mv"]), 1810.0, delta=0.5)
        self.assertAlmostEqual(float(lines["trip_fall_mv"]), 1790.0, delta=0.5)

    def test_missing_transient(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, *ramp())
            os.remove(os.path.join(folder, "tran.txt"))
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_transient(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, *ramp())
            with open(os.path.join(folder, "tran.txt"), "a") as handle:
                handle.write(" 9.3e-03  1.0  n/a\n")
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
