# ----------------------------------------------------------------------------
# test_spice_netlist.py    Yosys JSON to kit-cell SPICE writer
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "spice_netlist")
WRITER = os.path.join(ROOT, "tools", "spice_netlist.py")
KIT = os.path.join(CASES, "kit.spice")
PDK_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def run_writer(json_path, output, kit=KIT, source="pair.sv"):
    command = [sys.executable, WRITER, json_path, "-o", output, "--kit", kit, "--source", source]
    return subprocess.run(command, capture_output=True, text=True)


class SpiceNetlistTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.output = os.path.join(self.folder.name, "pair.sp")

    def tearDown(self):
        self.folder.cleanup()

    def edited_case(self, edit):
        with open(os.path.join(CASES, "pair.json")) as handle:
            design = json.load(handle)
        edit(design["modules"]["pair"])
        path = os.path.join(self.folder.name, "edited.json")
        with open(path, "w") as handle:
            json.dump(design, handle)
        return path

    def assert_fails(self, json_path, words, kit=KIT):
        result = run_writer(json_path, self.output, kit)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stderr)
        self.assertFalse(os.path.exists(self.output))

    # known answer

    def test_pair_matches_reference(self):
        result = run_writer(os.path.join(CASES, "pair.json"), self.output)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.output) as handle, open(os.path.join(CASES, "pair.sp")) as reference:
            self.assertEqual(handle.read(), reference.read())

    def test_output_includes_no_kit(self):
        run_writer(os.path.join(CASES, "pair.json"), self.output)
        with open(self.output) as handle:
            text = handle.read().lower()
        self.assertNotIn(".include", text)
        self.assertNotIn(".lib", text)

    @unittest.skipUnless(os.path.exists(PDK_KIT), "kit SPICE not installed")
    def test_kit_port_order(self):
        result = run_writer(os.path.join(CASES, "pair.json"), self.output, kit=PDK_KIT)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.output) as handle:
            lines = handle.read().splitlines()
        self.assertIn("x1 gated vss vss vdd vdd y0 sky130_fd_sc_hd__inv_1", lines)

    # failures

    def test_unknown_cell_fails(self):
        self.assert_fails(os.path.join(CASES, "unknown_cell.json"), "not a kit cell")

    def test_garbled_file_fails(self):
        self.assert_fails(os.path.join(CASES, "garbled.json"), "not a Yosys JSON netlist")

    def test_missing_port_fails(self):
        def drop_pin(module):
            del module["cells"]["$abc$1$auto$10"]["connections"]["B"]
        self.assert_fails(self.edited_case(drop_pin), "port B is not connected")

    def test_extra_pin_fails(self):
        def add_pin(module):
            module["cells"]["$abc$1$auto$11"]["connections"]["Z"] = [5]
        self.assert_fails(self.edited_case(add_pin), "has no port Z")

    def test_constant_bit_fails(self):
        def tie(module):
            module["cells"]["$abc$1$auto$12"]["connections"]["B"] = ["1"]
        self.assert_fails(self.edited_case(tie), "constant 1")

    def test_undefined_bit_fails(self):
        def float_pin(module):
            module["cells"]["$abc$1$auto$12"]["connections"]["B"] = ["x"]
        self.assert_fails(self.edited_case(float_pin), "can't be mapped")

    def test_port_wired_to_port_fails(self):
        def short(module):
            module["ports"]["Y"]["bits"] = [2, 6]
        self.assert_fails(self.edited_case(short), "insert a buffer cell")


if __name__ == "__main__":
    unittest.main()
