"""Tests of am_cases: netlist walk, stress duty, aging scale and drift, settling time."""

import os
import subprocess
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import am_cases  # noqa: E402
from am_measure import MeasureError  # noqa: E402

NETLIST = os.path.join(HERE, "cases", "small_top.spice")
EXTRACTED = os.path.join(HERE, "cases", "extracted_top.spice")


class Netlist(unittest.TestCase):
    def test_walk(self):
        print("netlist: transistors and their nets through two levels")
        found = am_cases.top_devices([NETLIST])
        paths = {path: (model, nodes) for path, model, nodes, _ in found}
        self.assertEqual(len(found), 3)
        model, nodes = paths["xtop.xarray.xmu0"]
        self.assertEqual(model, "sg13_hv_pmos")
        self.assertEqual(nodes, {"d": "xtop.d0", "g": "xtop.vg", "s": "vdda", "b": "vdda"})
        self.assertEqual(paths["xtop.xload"][1]["s"], "0")

    def test_sizes(self):
        print("netlist: gate area of each transistor, continued lines too")
        areas = {path: area for path, _, _, area in am_cases.top_devices([NETLIST])}
        self.assertAlmostEqual(areas["xtop.xarray.xmu0"], 19.6)
        self.assertAlmostEqual(areas["xtop.xarray.xsw0"], 0.5)
        self.assertAlmostEqual(areas["xtop.xload"], 2.0)

    def test_saved_nets(self):
        print("aging: the stress run saves drain, gate and source nets, not ground or a bulk alone")
        found = [("xtop.xa", "sg13_hv_pmos", {"d": "xtop.d0", "g": "xtop.vg", "s": "vdda", "b": "xtop.nw"}, 1.0),
                 ("xtop.xb", "sg13_hv_nmos", {"d": "xtop.d0", "g": "xtop.d0", "s": "0", "b": "0"}, 1.0)]
        self.assertEqual(am_cases.nets_to_save(found), ["vdda", "xtop.d0", "xtop.vg"])

    def test_units_schematic(self):
        self.assertEqual(am_cases.array_units(am_cases.top_devices([NETLIST])), {"xtop.xarray.xmu0"})

    def test_units_extracted(self):
        print("netlist: units of the extracted array by size, dummies (gate on the rail) left out")
        found = am_cases.top_devices([EXTRACTED])
        self.assertEqual(am_cases.array_units(found), {"xtop.xarray.x1", "xtop.xarray.x3"})
        nodes = {path: nodes for path, _, nodes, _ in found}
        self.assertEqual(nodes["xtop.xarray.x1"]["g"], "xtop.xarray.well_14_52_32_76_dw")
        self.assertEqual(nodes["xtop.xarray.x5"]["s"], "xtop.vg")
        lines = am_cases.alters(found, {path: 0.0 for path, *_ in found} | {"xtop.xarray.x3": 0.5}, 0.06)
        self.assertEqual(lines, "alter n.xtop.xarray.x3.nsg13_hv_pmos delvto=0.03")

    def test_units_missing_fails(self):
        found = [("xtop.xref.xp1", "sg13_hv_pmos", {"d": "a", "g": "b", "s": "vdda", "b": "vdda"}, 1.0)]
        with self.assertRaises(MeasureError):
            am_cases.array_units(found)

    def test_size_missing_fails(self):
        text = ".subckt ankle_mirror VDDA VSS\nxm VDDA VSS VSS VSS sg13_hv_nmos l=1u\n.ends\n"
        with self.assertRaises(MeasureError):
            am_cases.devices(am_cases.read_subckts(text), "ankle_mirror", ["vdda", "0"], "xtop")

    def test_port_count_fails(self):
        text = ".subckt a x y\nxm x x y y sg13_hv_nmos w=1u l=1u\n.ends\n.subckt ankle_mirror VDDA VSS\nxa VDDA a\n.ends\n"
        with self.assertRaises(MeasureError):
            am_cases.devices(am_cases.read_subckts(text), "ankle_mirror", ["vdda", "0"], "xtop")

    def test_missing_top_fails(self):
        with self.assertRaises(MeasureError):
            am_cases.top_devices([os.path.join(HERE, "cases", "garbled_wave.txt")])


class Stress(unittest.TestCase):
    def waves(self):
        time = np.linspace(0, 4e-6, 401)
        gate = np.where(time < 2e-6, 3.3 - 1.2, 3.3)
        return {"time": time, "vdda": np.full_like(time, 3.3), "g": gate, "d": np.full_like(time, 2.5),
                "n": np.full_like(time, 1.0)}

    def test_known_duty(self):
        print("stress: on half the time at 0.5 V overdrive gives 0.25 V")
        found = [("p", "sg13_hv_pmos", {"d": "d", "g": "g", "s": "vdda", "b": "vdda"}, 1.0),
                 ("n", "sg13_hv_nmos", {"d": "vdda", "g": "n", "s": "0", "b": "0"}, 1.0)]
        duty = am_cases.stress(self.waves(), found, 0, 4e-6)
        self.assertAlmostEqual(duty["p"], 0.25, delta=0.01)
        self.assertAlmostEqual(duty["n"], 0.31, delta=0.001)

    def test_pmos_sign(self):
        print("stress: a PMOS with its gate above its source is not stressed")
        found = [("p", "sg13_hv_pmos", {"d": "n", "g": "vdda", "s": "n", "b": "vdda"}, 1.0)]
        self.assertEqual(am_cases.stress(self.waves(), found, 0, 4e-6)["p"], 0.0)

    def test_missing_net_fails(self):
        found = [("p", "sg13_hv_pmos", {"d": "d", "g": "nowhere", "s": "vdda", "b": "vdda"}, 1.0)]
        with self.assertRaises(MeasureError):
            am_cases.stress(self.waves(), found, 0, 4e-6)

    def test_scale_picks_worst_in_both_orders(self):
        print("aging scale: the most stressed instance, in either order")
        for duty in ({"a": 0.2, "b": 0.6, "c": 0.1}, {"c": 0.1, "b": 0.6, "a": 0.2}):
            worst, per_volt = am_cases.scale(duty, lambda path: True)
            self.assertEqual(worst, "b")
            self.assertAlmostEqual(per_volt, 0.05)
            worst, per_volt = am_cases.scale(duty, lambda path: path != "b")
            self.assertEqual(worst, "a")
            self.assertAlmostEqual(per_volt, 0.15)

    def test_unstressed_scale_fails(self):
        with self.assertRaises(MeasureError):
            am_cases.scale({"a": 0.0}, lambda path: True)

    def test_alter_lines(self):
        found = [("xtop.xarray.xmu0", "sg13_hv_pmos", {}, 19.6), ("xtop.xa.xm1", "sg13_lv_nmos", {}, 1.0)]
        lines = am_cases.alters(found, {"xtop.xarray.xmu0": 0.5, "xtop.xa.xm1": 0.0}, 0.06)
        self.assertEqual(lines, "alter n.xtop.xarray.xmu0.nsg13_hv_pmos delvto=0.03")

    def test_carrying(self):
        self.assertFalse(am_cases.carrying("xtop.xarray.xsw0_1"))
        self.assertTrue(am_cases.carrying("xtop.xfiltcas.xc3"))
        self.assertFalse(am_cases.carrying("xtop.xlsel3.xmp1"))


class Drift(unittest.TestCase):
    def test_known_drift(self):
        print("drift: ratio change in percent, worst output in either order")
        before = am_cases.ratios(np.array([[5.0, 5.0, 5.0, 5.0]]))
        for after in ([5.2, 5.0, 5.0, 4.8], [4.8, 5.0, 5.0, 5.2]):
            self.assertAlmostEqual(am_cases.drift_pct(before, am_cases.ratios(np.array([after]))), 4.0)


class Settle(unittest.TestCase):
    def test_known_settling(self):
        print("settling: last exit from the 1% band")
        time = np.linspace(0, 20e-6, 2001)
        current = 5e-6 * (1 - np.exp(-(np.maximum(time - 2e-6, 0)) / 2e-6))
        settle = am_cases.settle_time(time, [current, np.full_like(time, 5e-6)], 2e-6, [5e-6, 5e-6])
        self.assertAlmostEqual(settle, 2e-6 * np.log(100), delta=0.05e-6)


class StartCases(unittest.TestCase):
    def test_workers(self):
        print("start: parallel runs from AM_CASES_WORKERS; garbled values fail")
        saved = os.environ.pop("AM_CASES_WORKERS", None)
        try:
            self.assertEqual(am_cases.workers(), am_cases.WORKERS)
            os.environ["AM_CASES_WORKERS"] = "2"
            self.assertEqual(am_cases.workers(), 2)
            for bad in ("0", "two", "-1", ""):
                os.environ["AM_CASES_WORKERS"] = bad
                with self.assertRaises(MeasureError):
                    am_cases.workers()
        finally:
            os.environ.pop("AM_CASES_WORKERS", None)
            if saved is not None:
                os.environ["AM_CASES_WORKERS"] = saved

    def test_clock_covers_the_logic(self):
        print("start: every case's clock runs three edges past its last reset or PD release")

        def seconds(value):
            text = str(value)
            return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)

        for name, (supplies, values, lines, event, pulses) in am_cases.START_CASES.items():
            last_logic = seconds(values["t_rst"])
            if values["pd_b"] == 1 and values["pd_c"] == 0:
                last_logic = max(last_logic, seconds(values["t_pd2"]))
            last_edge = (pulses - 0.5) * 1e-6
            self.assertGreater(last_edge, last_logic + 3e-6, name)
            self.assertEqual(values["hold_a"], 1, name)


class Command(unittest.TestCase):
    def test_without_signoff_dir_fails(self):
        print("a command bench outside signoff fails")
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
        done = subprocess.run([sys.executable, os.path.join(HERE, "..", "tools", "am_cases.py"), "start"],
                              env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
