"""Tests of kit_rules: LU.b, wide-metal spacing and coupling on small cases written here."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "kit_rules.py")
SCHEMATIC = os.path.join(HERE, "..", "cells", "am_array.spice")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import kit_rules  # noqa: E402

try:
    import klayout.db as db
except ImportError:  # a check that can't run fails
    db = None

LAYER = {"GatPoly": (5, 0), "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
         "Metal3": (30, 0), "TopMetal2": (134, 0)}


def write(folder, name, boxes):
    """A GDS of boxes in um: [(layer, x0, y0, x1, y1)]."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, x0, y0, x1, y1 in boxes:
        top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(x0, y0, x1, y1))
    path = os.path.join(folder, name)
    layout.write(path)
    return path


def figures(*args):
    done = subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        values[key] = float(value)
    return done.returncode, values, done.stderr


# an N+ device and a substrate tie (Activ under pSD)
def tie(x):
    return [("Activ", x, 0, x + 1, 1), ("pSD", x - 0.1, -0.1, x + 1.1, 1.1)]


class Rules(unittest.TestCase):
    def setUp(self):
        if db is None:
            self.fail("klayout.db is not installed")
        self.folder = tempfile.mkdtemp()

    def run_on(self, boxes):
        # a lone tie far away: the file always holds Activ, as a real layout does
        code, values, err = figures("rules", write(self.folder, "case.gds", boxes + tie(300)))
        self.assertEqual(code, 0, err)
        return values

    def test_clean(self):
        print("rules: an N+ device 10 um from its tie and spaced wide lines give no violation")
        values = self.run_on([("Activ", 0, 0, 1, 1)] + tie(10)
                             + [("Metal2", 0, 5, 10, 5.5), ("Metal2", 0, 5.75, 10, 6.05),
                                ("Metal1", 0, 8, 10, 8.4), ("Metal1", 0, 8.62, 10, 8.8)])
        self.assertEqual(values["lu_b_violations"], 0)
        self.assertEqual(values["wide_violations"], 0)

    def test_lu_b_far(self):
        print("rules: N+ 30 um from the tie fails LU.b, 15 um passes, inside an n-well it is not N+ in p")
        self.assertEqual(self.run_on([("Activ", 0, 0, 1, 1)] + tie(31))["lu_b_violations"], 1)
        self.assertEqual(self.run_on([("Activ", 0, 0, 1, 1)] + tie(16))["lu_b_violations"], 0)
        self.assertEqual(self.run_on([("Activ", 0, 0, 1, 1), ("NWell", -1, -1, 2, 2)] + tie(31))
                         ["lu_b_violations"], 0)

    def test_lu_b_part(self):
        print("rules: a 40 um N+ strip tied at one end is out of reach for its far 20 um")
        values = self.run_on([("Activ", 0, 0, 40, 1)] + tie(-2))
        self.assertEqual(values["lu_b_violations"], 1)
        self.assertAlmostEqual(values["lu_b_far_um2"], 21.0, delta=1.5)

    def test_lu_b_no_tie(self):
        self.assertEqual(self.run_on([("Activ", 0, 0, 1, 1)])["lu_b_violations"], 1)

    def test_metal1_wide(self):
        print("rules: Metal1 wider than 0.3 um needs 0.22 um over a run above 1 um")
        base = [("Metal1", 0, 0, 10, 0.4)]
        self.assertEqual(self.run_on(base + [("Metal1", 0, 0.6, 10, 0.8)])["wide_metal1_0p22_violations"], 1)
        self.assertEqual(self.run_on(base + [("Metal1", 0, 0.62, 10, 0.8)])["wide_metal1_0p22_violations"], 0)
        # short run, or both lines narrow: the plain space rule only
        self.assertEqual(self.run_on(base + [("Metal1", 0, 0.6, 0.8, 0.8)])["wide_metal1_0p22_violations"], 0)
        self.assertEqual(self.run_on([("Metal1", 0, 0, 10, 0.3), ("Metal1", 0, 0.5, 10, 0.7)])
                         ["wide_metal1_0p22_violations"], 0)

    def test_metal2_wide_both_orders(self):
        print("rules: Metal2 wider than 0.39 um needs 0.24 um, the wide line below or above")
        for boxes in ([("Metal2", 0, 0, 10, 0.5), ("Metal2", 0, 0.72, 10, 0.92)],
                      [("Metal2", 0, 0, 10, 0.2), ("Metal2", 0, 0.42, 10, 0.92)]):
            self.assertEqual(self.run_on(boxes)["wide_metal2_0p24_violations"], 1)

    def test_very_wide(self):
        print("rules: a 12 um plate needs 0.6 um to a line that runs beside it for 20 um")
        values = self.run_on([("Metal3", 0, 0, 30, 12), ("Metal3", 0, 12.4, 20, 12.7)])
        self.assertEqual(values["wide_metal3_0p6_violations"], 1)
        self.assertEqual(values["wide_metal3_0p24_violations"], 0)
        values = self.run_on([("Metal3", 0, 0, 30, 12), ("Metal3", 0, 12.65, 20, 12.95)])
        self.assertEqual(values["wide_violations"], 0)

    def test_topmetal2(self):
        print("rules: TopMetal2 wider than 5 um needs 5 um over a run above 50 um")
        values = self.run_on([("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 9, 60, 11)])
        self.assertEqual(values["wide_topmetal2_5p0_violations"], 1)
        values = self.run_on([("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 9, 40, 11)])
        self.assertEqual(values["wide_topmetal2_5p0_violations"], 0)

    def test_netlist_agrees(self):
        print("rules: the GDS's gates and the extracted netlist's transistors must agree")
        gds = write(self.folder, "gate.gds", [("Activ", 0, 0, 2, 1), ("GatPoly", 0.8, -0.2, 1.2, 1.2)] + tie(5))
        one = os.path.join(self.folder, "one.spice")
        with open(one, "w") as handle:
            handle.write("X0 a b c VSS sg13_hv_nmos w=1u l=0.4u\n")
        code, values, err = figures("rules", gds, "--netlist", one)
        self.assertEqual(code, 0, err)
        self.assertEqual(values["gates"], 1)
        with open(one, "a") as handle:
            handle.write("X1 a b c VSS sg13_hv_nmos w=1u l=0.4u\n")
        code, values, _ = figures("rules", gds, "--netlist", one)
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_file_fails(self):
        code, values, _ = figures("rules", os.path.join(self.folder, "none.gds"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58this is no stream")
        code, values, _ = figures("rules", path)
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_empty_layout_fails(self):
        code, _, _ = figures("rules", write(self.folder, "empty.gds", [("Metal1", 0, 0, 1, 1)]))
        self.assertNotEqual(code, 0)


class Coupling(unittest.TestCase):
    def netlist(self, text):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "x.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_sums(self):
        print("coupling: switching nets into VG and S0, either node order; analog pairs left out")
        path = self.netlist(".subckt am_array VDDA VG S0\n"
                            "C1 SELB0 S0 0.2f\nC2 S0 RUN0 1e-16\nC3 VG RUNB1 0.05f\n"
                            "C4 PCH0 VG 5e-17\nC5 VG VDDA 10f\nC6 S0 S1 3f\nC7 VG well_1_2_dw 1f\n.ends\n")
        code, values, err = figures("coupling", path, "--schematic", SCHEMATIC)
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(values["cpl_vg_ff"], 0.1)
        self.assertAlmostEqual(values["cpl_s0_ff"], 0.3)
        self.assertAlmostEqual(values["cpl_s1_ff"], 0.0)
        self.assertAlmostEqual(values["cpl_sum_max_ff"], 0.3)

    def test_values(self):
        self.assertAlmostEqual(kit_rules.farads("1.5p", "x"), 1.5e-12)
        self.assertAlmostEqual(kit_rules.farads("2e-16", "x"), 2e-16)
        with self.assertRaises(kit_rules.RuleError):
            kit_rules.farads("abc", "x")

    def test_no_capacitor_fails(self):
        path = self.netlist(".subckt am_array VDDA VG\nX1 a b c d sg13_hv_pmos w=1u l=1u\n.ends\n")
        code, values, _ = figures("coupling", path, "--schematic", SCHEMATIC)
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_netlist_fails(self):
        code, _, _ = figures("coupling", "/nonexistent/x.spice", "--schematic", SCHEMATIC)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
