# ----------------------------------------------------------------------------
# test_bench_decode.py    Code decode of the sweep benches under node error
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
import unittest

from tests.support import CASES, ROOT

VDD = 1.8
DECODE = re.compile(r"^(b\w+) (\w+) 0 v = (.*)$")

# Gmin stepping leaves about 1e-14 V on the decode nodes. A larger error of
# either sign is put in series with every B-source output, so that a floor()
# without margin shows up as a wrong pin level.
ERRORS = (0.0, 1e-9, -1e-9)


class DecodeError(Exception):
    pass


def decode_sources(path):
    with open(path) as handle:
        found = [DECODE.match(line) for line in handle.read().splitlines()]
    sources = [match.groups() for match in found if match]
    if not sources:
        raise DecodeError(f"{path}: no B-source decode")
    return sources


def decoded_levels(path, first, last, error):
    """Every decode node at sweep points FIRST..LAST, each node offset by ERROR."""
    sources = decode_sources(path)
    lines = ["* decode check", "vx x 0 0"]
    for name, node, expression in sources:
        lines.append(f"{name} {node}_raw 0 v = {expression.replace('{vdd}', str(VDD))}")
        lines.append(f"verror_{node} {node} {node}_raw dc {error}")
    nodes = [node for _, node, _ in sources]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "set numdgt=12",
              f"dc vx {first} {last} 1",
              "wrdata levels.txt " + " ".join(f"v({node})" for node in nodes),
              ".endc", ".end", ""]
    folder = tempfile.mkdtemp()
    try:
        with open(os.path.join(folder, "decode.sp"), "w") as handle:
            handle.write("\n".join(lines))
        result = subprocess.run(["ngspice", "-b", "decode.sp"], cwd=folder,
                                capture_output=True, text=True)
        output = os.path.join(folder, "levels.txt")
        if result.returncode != 0 or not os.path.isfile(output):
            raise DecodeError(f"{path}: ngspice failed\n{result.stdout}{result.stderr}")
        with open(output) as handle:
            rows = [[float(field) for field in line.split()]
                    for line in handle.read().splitlines()[1:] if line.strip()]
    finally:
        shutil.rmtree(folder)
    if len(rows) != last - first + 1:
        raise DecodeError(f"{path}: {len(rows)} sweep points, expected {last - first + 1}")
    return {round(row[0]): dict(zip(nodes, row[1:])) for row in rows}


def bits(value, names):
    return {name: VDD * (value >> k & 1) for k, name in enumerate(names)}


def step_pins(number):
    """Pins of code number n = 1..64: I = floor((n-1)/8), J = 7 - mod(n-1, 8)."""
    coarse, fine = (number - 1) // 8, 7 - (number - 1) % 8
    return {**bits(coarse, ["code_i0", "code_i1", "code_i2"]),
            **bits(fine, ["code_j0", "code_j1", "code_j2"])}


def core_lines(number):
    coarse, fine = (number - 1) // 8, 7 - (number - 1) % 8
    lines = {}
    for k in range(8):
        lines[f"sc{k}"] = VDD * (k == coarse)
        lines[f"scb{k}"] = VDD * (k != coarse)
        lines[f"sf{k}"] = VDD * (k == fine)
        lines[f"sfb{k}"] = VDD * (k != fine)
    return lines


def detect_pins(index):
    """Setting s = floor(x/2) with I = s[2:0], J = s[5:3], RNG = s[6]; VBAT
    2 steps below the ideal threshold at even x, 2 steps above at odd x."""
    setting, side = index // 2, index % 2
    pins = bits(setting, ["code_i0", "code_i1", "code_i2", "code_j0", "code_j1",
                          "code_j2", "code_rng"])
    coarse, fine, high = (setting & 7) + 1, setting >> 3 & 7, setting >> 6
    gain = 4.5 + 4.5 * high
    pins["vbat_source"] = gain * ((coarse + 2 - fine / 8) / 12 * 0.6
                                  + (2 * side - 1) * 2 * 0.00625)
    return pins


def wrong_levels(path, first, last, expected):
    wrong = []
    for error in ERRORS:
        levels = decoded_levels(path, first, last, error)
        for point in range(first, last + 1):
            for node, value in expected(point).items():
                if abs(levels[point][node] - value) > abs(error) * 10 + 1e-9:
                    wrong.append((error, point, node, levels[point][node]))
    return wrong


def bench(name):
    return os.path.join(ROOT, "benches", name)


class BenchDecode(unittest.TestCase):

    def test_fvs_steps(self):
        self.assertEqual(wrong_levels(bench("fvs_steps.sp"), 1, 64, step_pins), [])

    def test_model_core(self):
        self.assertEqual(wrong_levels(bench("model_core.sp"), 1, 64, step_pins), [])

    def test_core_steps(self):
        self.assertEqual(wrong_levels(bench("core_steps.sp"), 1, 64, core_lines), [])

    def test_detect(self):
        self.assertEqual(wrong_levels(bench("detect.sp"), 0, 255, detect_pins), [])


class Check(unittest.TestCase):

    def test_exact_floor_is_caught(self):
        wrong = wrong_levels(os.path.join(CASES, "decode", "exact_floor.sp"), 1, 64, step_pins)
        self.assertTrue(wrong)
        self.assertTrue(all(error < 0 for error, *_ in wrong))
        self.assertIn(9, {point for _, point, _, _ in wrong})

    def test_swapped_fine_order_is_caught(self):
        def reversed_fine(number):
            pins = step_pins(number)
            fine = (number - 1) % 8
            return {**pins, **bits(fine, ["code_j0", "code_j1", "code_j2"])}
        self.assertTrue(wrong_levels(bench("fvs_steps.sp"), 1, 64, reversed_fine))

    def test_deck_without_decode_fails(self):
        with self.assertRaises(DecodeError):
            decode_sources(os.path.join(CASES, "decode", "no_decode.sp"))

    def test_missing_deck_fails(self):
        with self.assertRaises(OSError):
            decode_sources(os.path.join(CASES, "decode", "absent.sp"))


if __name__ == "__main__":
    unittest.main()
