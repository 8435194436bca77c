# ----------------------------------------------------------------------------
# test_measure_comp_delay.py    Tests of the comparator step-response figure
# ----------------------------------------------------------------------------

import os
import unittest

import numpy as np

from tests.support import copy_case, measure, printed_figures, run_measure

VDD = 1.8
INN = 0.3
TRIP_RISE, TRIP_FALL = 0.301, 0.299
STEP_RISE, STEP_FALL = 200e-6, 1.2e-3


def edge(time, centre, rising, width=20e-6):
    level = np.clip((time - centre) / width + 0.5, 0.0, 1.0)
    return VDD * (level if rising else 1.0 - level)


def ramp(rise=TRIP_RISE, fall=TRIP_FALL):
    """A 240 ms ramp from 294 to 306 mV and back, OUT switching at RISE and FALL."""
    time = np.linspace(0.0, 240e-3, 2401)
    drive = 0.294 + 0.012 * (1.0 - np.abs(time - 120e-3) / 120e-3)
    up = 120e-3 * (rise - 0.294) / 0.012
    down = 240e-3 - 120e-3 * (fall - 0.294) / 0.012
    out = np.minimum(edge(time, up, True, 1e-3), edge(time, down, False, 1e-3))
    return time, drive, out


def step(rise_delay, fall_delay, high=TRIP_RISE + 2e-3, low=TRIP_FALL - 2e-3):
    """Steps from 5 mV below INN to HIGH and LOW, OUT answering after the delays."""
    marks = [STEP_RISE, STEP_RISE + 10e-9, STEP_FALL, STEP_FALL + 10e-9]
    time = np.unique(np.concatenate([np.linspace(0.0, 2.2e-3, 2201), marks]))
    drive = np.interp(time, [0.0, *marks, 2.2e-3], [INN - 5e-3, INN - 5e-3, high, high, low, low])
    out = np.minimum(edge(time, STEP_RISE + 5e-9 + rise_delay, True),
                     edge(time, STEP_FALL + 5e-9 + fall_delay, False))
    return time, drive, out


# ============================================================================
# Trip points from the ramp
# ============================================================================

class RampTrips(unittest.TestCase):

    def test_known_answer(self):
        up, down = measure.ramp_trips(*ramp(), VDD)
        self.assertAlmostEqual(up, TRIP_RISE, delta=1e-6)
        self.assertAlmostEqual(down, TRIP_FALL, delta=1e-6)

    def test_edges_are_not_swapped(self):
        up, down = measure.ramp_trips(*ramp(0.3025, 0.2975), VDD)
        self.assertAlmostEqual(up, 0.3025, delta=1e-6)
        self.assertAlmostEqual(down, 0.2975, delta=1e-6)

    def test_out_high_at_start_fails(self):
        time, drive, out = ramp()
        with self.assertRaises(measure.MeasureError):
            measure.ramp_trips(time, drive, VDD - out, VDD)

    def test_chatter_fails(self):
        time, drive, out = ramp()
        out[1500:1510] = 0.0
        with self.assertRaises(measure.MeasureError):
            measure.ramp_trips(time, drive, out, VDD)

    def test_no_switching_fails(self):
        time, drive, out = ramp()
        with self.assertRaises(measure.MeasureError):
            measure.ramp_trips(time, drive, np.zeros_like(out), VDD)


# ============================================================================
# Step delays
# ============================================================================

class StepDelay(unittest.TestCase):

    def test_known_answer(self):
        figures = measure.comp_delay(TRIP_RISE, TRIP_FALL, *step(60e-6, 30e-6), VDD)
        self.assertAlmostEqual(figures["rise_us"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["fall_us"], 30.0, delta=0.01)
        self.assertAlmostEqual(figures["delay_us"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["trip_rise_mv"], 301.0, delta=1e-6)
        self.assertAlmostEqual(figures["trip_fall_mv"], 299.0, delta=1e-6)

    def test_worse_edge_in_both_orders(self):
        for rise, fall in ((45e-6, 90e-6), (90e-6, 45e-6)):
            with self.subTest(rise=rise, fall=fall):
                figures = measure.comp_delay(TRIP_RISE, TRIP_FALL, *step(rise, fall), VDD)
                self.assertAlmostEqual(figures["delay_us"], 90.0, delta=0.01)

    def test_overdrive_off_target_fails(self):
        for high, low in ((TRIP_RISE + 1e-3, TRIP_FALL - 2e-3), (TRIP_RISE + 2e-3, TRIP_FALL - 4e-3)):
            with self.subTest(high=high, low=low):
                with self.assertRaises(measure.MeasureError):
                    measure.comp_delay(TRIP_RISE, TRIP_FALL, *step(60e-6, 60e-6, high, low), VDD)

    def test_out_not_settled_before_second_step_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.comp_delay(TRIP_RISE, TRIP_FALL, *step(1.1e-3, 60e-6), VDD)

    def test_inverted_out_fails(self):
        time, drive, out = step(60e-6, 60e-6)
        with self.assertRaises(measure.MeasureError):
            measure.comp_delay(TRIP_RISE, TRIP_FALL, time, drive, VDD - out, VDD)

    def test_no_fall_fails(self):
        time, drive, out = step(60e-6, 60e-6)
        out[time > STEP_FALL] = VDD
        with self.assertRaises(measure.MeasureError):
            measure.comp_delay(TRIP_RISE, TRIP_FALL, time, drive, out, VDD)


# ============================================================================
# Command line on run folders
# ============================================================================

class CommandLine(unittest.TestCase):

    def test_known_case(self):
        # trips 301 and 299 mV, steps 2 mV past them, delays 60 and 80 us
        result = run_measure(copy_case(self, "comp_delay_known"), "comp_delay")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed_figures(result.stdout)
        self.assertAlmostEqual(figures["delay_us"], 80.0, delta=0.01)
        self.assertAlmostEqual(figures["rise_us"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["fall_us"], 80.0, delta=0.01)

    def test_garbled_file_fails(self):
        result = run_measure(copy_case(self, "comp_delay_garbled"), "comp_delay")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_file_fails(self):
        folder = copy_case(self, "comp_delay_known")
        os.remove(os.path.join(folder, "step.txt"))
        result = run_measure(folder, "comp_delay")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_transient_op_fails(self):
        folder = copy_case(self, "comp_delay_known")
        with open(os.path.join(folder, "run.log"), "a") as handle:
            handle.write("Transient op started\n")
        result = run_measure(folder, "comp_delay")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
