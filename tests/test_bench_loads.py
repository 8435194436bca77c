# ----------------------------------------------------------------------------
# test_bench_loads.py    Block devices that a bench holds in their place
# ----------------------------------------------------------------------------

import os
import unittest

from tests.support import ROOT


def device(path, name):
    """Model and sizes of one device line, without its nodes or comment."""
    with open(path) as handle:
        for line in handle.read().splitlines():
            fields = line.split("$")[0].split()
            if fields and fields[0] == name:
                return fields[5:]
    raise AssertionError(f"{name} not found in {path}")


class StepBenchClamp(unittest.TestCase):

    def test_clamp_as_in_output_stage(self):
        bench = device(os.path.join(ROOT, "benches", "fvs_steps.sp"), "xclamp")
        block = device(os.path.join(ROOT, "blocks", "outstage.sp"), "xmcl")
        self.assertEqual(bench[0], "sky130_fd_pr__nfet_01v8")
        self.assertEqual(bench, block)

    def test_missing_device(self):
        with self.assertRaises(AssertionError):
            device(os.path.join(ROOT, "blocks", "outstage.sp"), "xnone")
