# ----------------------------------------------------------------------------
# test_decoder_checks.py    Tests of the decoder bench and flow readers
# ----------------------------------------------------------------------------

import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow_report  # noqa: E402
import logic_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


# ============================================================================
# Logic bench output
# ============================================================================

class LogicOutput(unittest.TestCase):

    def test_clean_run(self):
        self.assertEqual(logic_bench.bench_result(case("decoder_checks_tb_decoder.txt"), "checked", "failures"), 0)
        self.assertEqual(logic_bench.bench_result(case("decoder_checks_tb_reset.txt"), "trials", "unknown_outputs"), 0)

    def test_fault_counted(self):
        text = case("decoder_checks_tb_decoder_fault.txt")
        self.assertEqual(logic_bench.bench_result(text, "checked", "failures"), 112)

    def test_short_run_fails(self):
        text = case("decoder_checks_tb_decoder.txt").replace("checked = 128", "checked = 127")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.bench_result(text, "checked", "failures")

    def test_missing_figure_fails(self):
        text = case("decoder_checks_tb_decoder.txt").replace("failures = 0", "")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.bench_result(text, "checked", "failures")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.bench_result("", "trials", "unknown_outputs")

    def test_garbled_figure_fails(self):
        for value in ("x", "-1", "0.5"):
            text = case("decoder_checks_tb_decoder.txt").replace("failures = 0", f"failures = {value}")
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.bench_result(text, "checked", "failures")

    def test_repeated_figure_fails(self):
        text = case("decoder_checks_tb_decoder.txt") + "failures = 0\n"
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.bench_result(text, "checked", "failures")


class LogicRunner(unittest.TestCase):

    def run_main(self, argv):
        stdout = io.StringIO()
        with mock.patch.object(sys, "argv", ["logic_bench.py", *argv]), \
                contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(io.StringIO()):
            code = logic_bench.main()
        return code, stdout.getvalue()

    def test_missing_simulator_fails(self):
        with tempfile.TemporaryDirectory() as work, mock.patch.dict(os.environ, {"PATH": work}):
            code, out = self.run_main(["--work", work])
        self.assertNotEqual(code, 0)
        self.assertEqual(out, "")

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "logic"))
            open(os.path.join(root, "logic", "decoder.sv"), "w").close()
            with mock.patch.dict(os.environ, {"PDK_ROOT": root}):
                with self.assertRaises(logic_bench.BenchError):
                    logic_bench.views(root)

    def test_stale_netlist_fails(self):
        with tempfile.TemporaryDirectory() as root:
            models = os.path.join(root, logic_bench.KIT_MODELS)
            os.makedirs(models)
            os.makedirs(os.path.join(root, "logic"))
            os.makedirs(os.path.join(root, "build", "logic"))
            for path in ("primitives.v", "sky130_fd_sc_hd.v"):
                open(os.path.join(models, path), "w").close()
            rtl = os.path.join(root, logic_bench.RTL)
            gates = os.path.join(root, logic_bench.GATES)
            open(rtl, "w").close()
            open(gates, "w").close()
            os.utime(gates, (1000, 1000))
            os.utime(rtl, (2000, 2000))
            with mock.patch.dict(os.environ, {"PDK_ROOT": root}):
                with self.assertRaises(logic_bench.BenchError):
                    logic_bench.views(root)
                os.utime(gates, (3000, 3000))
                self.assertEqual([view for view, _, _ in logic_bench.views(root)], ["rtl", "gates"])


# ============================================================================
# Flow figures
# ============================================================================

class FlowFigures(unittest.TestCase):

    def checks(self):
        return [case("decoder_checks_slow.txt"), case("decoder_checks_fast.txt")]

    def test_known_answer(self):
        result = flow_report.figures(self.checks(), case("decoder_checks_drc_markers.rpt"))
        # 5 DRC markers, 3 antenna nets, 1 slow slew and 2 fast load violations
        self.assertEqual(result["violations"], 11)
        self.assertAlmostEqual(result["slack_slow_ns"], 3.1631)
        self.assertAlmostEqual(result["slack_fast_ns"], -0.25)

    def test_worst_of_setup_and_hold(self):
        slow = case("decoder_checks_slow.txt").replace("3.1631", "5.0").replace("4.8663", "1.5")
        fast = case("decoder_checks_fast.txt").replace("-0.2500", "6.0").replace("5.1716", "2.5")
        result = flow_report.figures([slow, fast], "")
        self.assertAlmostEqual(result["slack_slow_ns"], 1.5)
        self.assertAlmostEqual(result["slack_fast_ns"], 2.5)

    def test_clean_layout(self):
        slow = "slow_slack_max_ns 3.2\nslow_slack_min_ns 4.9\nslow_slew_violations 0\n" \
               "slow_capacitance_violations 0\nantenna_violations 0\n"
        fast = "fast_slack_max_ns 5.2\nfast_slack_min_ns 4.3\nfast_slew_violations 0\n" \
               "fast_capacitance_violations 0\n"
        self.assertEqual(flow_report.figures([slow, fast], "")["violations"], 0)

    def test_drc_count(self):
        self.assertEqual(flow_report.count_drc(case("decoder_checks_drc_markers.rpt")), 5)
        self.assertEqual(flow_report.count_drc(""), 0)

    def test_garbled_drc_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.count_drc(case("decoder_checks_drc_garbled.rpt"))
        with self.assertRaises(flow_report.ReportError):
            flow_report.count_drc("Error: no design\n")

    def test_missing_check_fails(self):
        for name in ("antenna_violations", "fast_slack_min_ns", "slow_slew_violations"):
            slow, fast = self.checks()
            slow = "\n".join(line for line in slow.splitlines() if not line.startswith(name))
            fast = "\n".join(line for line in fast.splitlines() if not line.startswith(name))
            with self.assertRaises(flow_report.ReportError):
                flow_report.figures([slow, fast], "")
        with self.assertRaises(flow_report.ReportError):
            flow_report.figures([case("decoder_checks_slow.txt")], "")

    def test_garbled_check_fails(self):
        slow, fast = self.checks()
        for bad in (slow.replace("3.1631", "inf"), slow.replace("3.1631", "nan"),
                    slow.replace("3.1631", "3.16 ns"), slow.replace("violations 1", "violations 1.5"),
                    slow.replace("violations 1", "violations -1"), slow + "antenna_violations 0\n"):
            with self.assertRaises(flow_report.ReportError):
                flow_report.figures([bad, fast], "")
        with self.assertRaises(flow_report.ReportError):
            flow_report.figures([slow, slow], "")

    def test_missing_file_prints_nothing(self):
        stdout = io.StringIO()
        argv = ["flow_report.py", "--checks", os.path.join(CASES, "decoder_checks_slow.txt"),
                "--checks", os.path.join(CASES, "no_such_file.txt"),
                "--drc", os.path.join(CASES, "decoder_checks_drc_markers.rpt")]
        with mock.patch.object(sys, "argv", argv), contextlib.redirect_stdout(stdout), \
                contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(flow_report.main(), 1)
        self.assertEqual(stdout.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
