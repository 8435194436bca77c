# ----------------------------------------------------------------------------
# test_detect_bench.py    Piece cut, row join and log check of the detect bench
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
import unittest

from tests.support import CASES, ROOT, measure

SCRIPT = os.path.join(ROOT, "tools", "detect_bench.py")
specification = importlib.util.spec_from_file_location("detect_bench", SCRIPT)
detect_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(detect_bench)

FOLDER = os.path.join(CASES, "detect_pieces")


def table(name):
    path = os.path.join(FOLDER, name)
    return path, detect_bench.measure.read_table(path)


class Pieces(unittest.TestCase):

    def test_cut(self):
        self.assertEqual(detect_bench.pieces(256, 4),
                         [(0, 63), (64, 127), (128, 191), (192, 255)])
        self.assertEqual(detect_bench.pieces(10, 3), [(0, 2), (3, 6), (7, 9)])

    def test_too_many(self):
        with self.assertRaises(detect_bench.MeasureError):
            detect_bench.pieces(4, 5)


class Join(unittest.TestCase):

    def test_in_order(self):
        expect, vout = detect_bench.join([table("first.txt"), table("second.txt")], points=8)
        self.assertEqual(list(expect), [0, 1, 0, 1, 0, 1, 0, 1])
        self.assertAlmostEqual(vout[7], 1.8)
        self.assertAlmostEqual(vout[6], 0.0)

    def test_swapped_pieces_fail(self):
        with self.assertRaises(detect_bench.MeasureError):
            detect_bench.join([table("second.txt"), table("first.txt")], points=8)

    def test_missing_piece_fails(self):
        with self.assertRaises(detect_bench.MeasureError):
            detect_bench.join([table("first.txt")], points=8)

    def test_garbled_piece_fails(self):
        with self.assertRaises(detect_bench.MeasureError):
            table("second_garbled.txt")

    def test_count_after_join(self):
        expect, vout = detect_bench.join([table("first.txt"), table("second.txt")], points=8)
        vout[2] = 1.8
        self.assertEqual(measure.detect(expect, vout, 1.8, rows=8),
                         {"errors": 1, "checked": 8})


class Main(unittest.TestCase):

    def test_without_environment_exits_non_zero(self):
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("errors", result.stdout)


if __name__ == "__main__":
    unittest.main()
