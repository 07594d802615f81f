"""Tests of the sequencer bench runner and the flow's figures on inputs with known answers."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import am_icarus  # noqa: E402
import figures  # noqa: E402

CASES = os.path.join(HERE, "cases")
FLOW = os.path.join(CASES, "flow")


def text(name):
    with open(os.path.join(CASES, name), errors="replace") as f:
        return f.read()


class IcarusFigure(unittest.TestCase):
    def test_pass_and_fail(self):
        self.assertEqual(am_icarus.figure(text("seq_pass.log"), "am_seq_tb", "failures"), 0)
        self.assertEqual(am_icarus.figure(text("seq_fail.log"), "am_seq_tb", "failures"), 7)

    def test_missing_end_mark(self):
        with self.assertRaises(am_icarus.BenchError):
            am_icarus.figure(text("seq_no_end.log"), "am_seq_tb", "failures")

    def test_other_end_mark(self):
        with self.assertRaises(am_icarus.BenchError):
            am_icarus.figure(text("seq_pass.log"), "am_seq_reset_tb", "failures")

    def test_garbled_or_twice(self):
        for case in ("seq_garbled.log", "seq_twice.log"):
            with self.assertRaises(am_icarus.BenchError, msg=case):
                am_icarus.figure(text(case), "am_seq_tb", "failures")

    def test_missing_figure(self):
        with self.assertRaises(am_icarus.BenchError):
            am_icarus.figure(text("seq_pass.log"), "am_seq_tb", "unknowns")

    def run_with(self, tmp, bench, edit):
        """Run a bench from a scratch copy whose am_seq.sv is changed by edit()."""
        shutil.copytree(os.path.join(ROOT, "tests", "seq"), os.path.join(tmp, "tests", "seq"))
        os.makedirs(os.path.join(tmp, "rtl"))
        with open(os.path.join(ROOT, "rtl", "am_seq.sv")) as f:
            src = f.read()
        changed = edit(src)
        self.assertNotEqual(changed, src)
        with open(os.path.join(tmp, "rtl", "am_seq.sv"), "w") as f:
            f.write(changed)
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "am_icarus.py"), bench,
                               "--work", os.path.join(tmp, "w")], cwd=tmp, capture_output=True, text=True)

    def test_reset_test_sees_an_unreset_flop(self):
        """pre_plan left out of reset: PRE is unknown in reset, so unknowns > 0."""
        with tempfile.TemporaryDirectory() as tmp:
            run = self.run_with(tmp, "seq_reset", lambda s: s.replace(
                "pre_plan   <= 4'b0000;", "pre_plan   <= pre_plan;", 1))
            self.assertEqual(run.returncode, 0)
            m = [line for line in run.stdout.splitlines() if line.startswith("unknowns = ")]
            self.assertEqual(len(m), 1)
            self.assertGreater(int(m[0].split("=")[1]), 0)

    def test_compile_error_gives_no_figure(self):
        """A sequencer that does not compile: the runner exits non-zero and prints no figure."""
        with tempfile.TemporaryDirectory() as tmp:
            run = self.run_with(tmp, "seq", lambda s: s.replace("endmodule", "    assign PRE = ;\nendmodule"))
            self.assertNotEqual(run.returncode, 0)
            self.assertNotIn("failures =", run.stdout)


class FlowFigures(unittest.TestCase):
    def test_sta_worst_of_corners(self):
        setup, hold, counts, slack = figures.sta_figures(text("flow/sta.log"))
        self.assertAlmostEqual(setup, 4.7029)      # slow
        self.assertAlmostEqual(hold, 0.15)         # fast
        self.assertEqual(counts, {"antennas": 1, "max_slew": 2, "max_cap": 0, "max_fanout": 3})
        self.assertAlmostEqual(slack["fast", "setup"], 5.3373)

    def test_sta_other_order(self):
        setup, hold, _, _ = figures.sta_figures(text("flow/sta_swapped.log"))
        self.assertAlmostEqual(setup, -0.25)       # fast, negative
        self.assertAlmostEqual(hold, 0.12)         # slow

    def test_sta_broken(self):
        for case in ("flow/sta_no_end.log", "flow/sta_garbled.log"):
            with self.assertRaises(figures.FlowError, msg=case):
                figures.sta_figures(text(case))

    def test_route_drc(self):
        self.assertEqual(figures.route_drc(text("flow/route_drc.rpt")), 2)
        self.assertEqual(figures.route_drc(""), 0)

    def test_route_log(self):
        self.assertEqual(figures.route_log(text("flow/route.log")), 0)
        self.assertEqual(figures.route_log(text("flow/route.log").replace("= 0.", "= 5.")), 5)
        with self.assertRaises(figures.FlowError):
            figures.route_log("[INFO DRT-0198] Complete detail routing.\n")

    def test_klayout_drc(self):
        self.assertEqual(figures.klayout_drc(text("flow/drc.lyrdb")), (2, 3))

    def test_klayout_drc_truncated(self):
        with self.assertRaises(figures.FlowError):
            figures.klayout_drc(text("flow/drc_truncated.lyrdb"))

    def test_cells(self):
        n, area = figures.cells(text("flow/report.log"))
        self.assertEqual(n, 173)
        self.assertAlmostEqual(area, 3450.99, places=2)
        with self.assertRaises(figures.FlowError):
            figures.cells("Report metrics stage 6, finish...\n")

    def test_missing_run_folder(self):
        with tempfile.TemporaryDirectory() as tmp:
            run = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "figures.py"), tmp],
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertNotIn("violations =", run.stdout)


if __name__ == "__main__":
    unittest.main()
