# ----------------------------------------------------------------------------
# test_fault_patches.py    Every planted fault still applies to the sources
# ----------------------------------------------------------------------------
# A planted fault is a patch on a copy of the sources. When a source changes
# under a patch's context lines, the patch no longer applies and the fault
# plants nothing, so each patch is checked against the tree as it is.

import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def check(patch):
    """Exit status and messages of git apply --check for one patch file."""
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stderr


class FaultPatches(unittest.TestCase):

    def test_there_are_faults(self):
        self.assertGreaterEqual(len(FAULTS), 5)

    def test_each_applies(self):
        for patch in FAULTS:
            with self.subTest(patch=patch.name):
                status, messages = check(patch)
                self.assertEqual(status, 0, messages)

    def test_stale_context_is_refused(self):
        text = (ROOT / "tests" / "faults" / "divider_unit_short.patch").read_text()
        stale = text.replace("$ narrow for low capacitance", "$ a comment that is not there", 1)
        self.assertNotEqual(stale, text)
        with tempfile.NamedTemporaryFile("w", suffix=".patch") as handle:
            handle.write(stale)
            handle.flush()
            status, _ = check(handle.name)
        self.assertNotEqual(status, 0)

    def test_missing_patch_is_refused(self):
        status, _ = check(ROOT / "tests" / "faults" / "no_such_fault.patch")
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
