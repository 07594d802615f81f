"""Tests of am_units: the array's units read from its schematic."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import am_units  # noqa: E402

SCHEMATIC = os.path.join(HERE, "..", "cells", "am_array.spice")
SMALL = """* two units and a dummy
.subckt am_array VDDA VSS VG S0 SELB0 SELB1 RUN0
XDUM0 VDDA VDDA VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XMU0 D0 G0 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW0 S0 SELB0 D0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XNG0 G0 RUN0 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMU1 D1 G1 VDDA VDDA sg13_hv_pmos w=2.8u
+ l=7u ng=1
XSW1 S0 SELB1 D1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XNG1 G1 RUN0 VG VSS sg13_hv_nmos w=1u l=600n ng=1
.ends am_array
"""


def write(text):
    path = os.path.join(tempfile.mkdtemp(), "a.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Units(unittest.TestCase):
    def test_spice_lines(self):
        print("units: continuations joined, comments and blank lines dropped")
        text = "* title\nXA d g s b sg13_hv_pmos w=1u ; inline\n\n+ l=2u\n  * indented comment\n+ ng=1\n.ends\n"
        self.assertEqual(am_units.spice_lines(text),
                         ["XA d g s b sg13_hv_pmos w=1u  l=2u  ng=1", ".ends"])
        self.assertEqual(am_units.spice_lines(""), [])

    def test_small(self):
        print("units: devices joined by internal nets, the largest PMOS as the unit, dummies apart")
        ports, found = am_units.read_array(write(SMALL))
        units, dummies = am_units.units(ports, found)
        self.assertEqual([d.name for d in dummies], ["XDUM0"])
        self.assertEqual([u.main.name for u in units], ["XMU0", "XMU1"])
        self.assertEqual([u.group for u in units], [0, 1])
        self.assertEqual(units[1].slot("G1"), units[0].slot("G0"))
        self.assertAlmostEqual(found[-1].l, 0.6)
        self.assertEqual(am_units.channel_nets(ports, found), ["VDDA", "VSS", "VG", "S0"])

    def test_ports_only_device(self):
        print("units: a device on ports only goes with the unit above it, an edge dummy does not")
        text = SMALL.replace("XNG0 G0", "XSW0CS S0 SELB1 S0 VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1\nXNG0 G0")
        text = text.replace("XNG1 G1", "XSW1CS S0 SELB0 S0 VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1\nXNG1 G1")
        text = text.replace(".ends", "XDUM1 VDDA VDDA VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1\n.ends")
        units, dummies = am_units.units(*am_units.read_array(write(text)))
        self.assertEqual([d.name for d in dummies], ["XDUM0", "XDUM1"])
        self.assertIn("XSW0CS", [d.name for d in units[0].devices])
        self.assertIn("XSW1CS", [d.name for d in units[1].devices])

    def test_schematic(self):
        ports, found = am_units.read_array(SCHEMATIC)
        units, dummies = am_units.units(ports, found)
        self.assertEqual((len(units), len(dummies)), (16, 4))
        self.assertEqual(units[5].group, 1)

    def test_unequal_units_fail(self):
        with self.assertRaises(am_units.NetlistError):
            am_units.units(*am_units.read_array(write(SMALL.replace("XSW1 S0 SELB1 D1 VDDA sg13_hv_pmos w=1u",
                                                                     "XSW1 S0 SELB1 D1 VDDA sg13_hv_pmos w=2u"))))
        with self.assertRaises(am_units.NetlistError):
            am_units.units(*am_units.read_array(write(SMALL.replace("XNG1 G1 RUN0 VG", "XNG1 D1 RUN0 VG"))))

    def test_garbled_fails(self):
        for text in ("no netlist here\n", ".subckt am_array A B\nX1 a b c sg13_hv_pmos w=1u l=1u\n.ends\n",
                     ".subckt am_array A B\nX1 a b c d res w=1u l=1u\n.ends\n",
                     ".subckt am_array A B\nX1 a b c d sg13_hv_pmos w=1u\n.ends\n"):
            with self.assertRaises(am_units.NetlistError):
                am_units.read_array(write(text))
        with self.assertRaises(am_units.NetlistError):
            am_units.read_array("/nonexistent/a.spice")


if __name__ == "__main__":
    unittest.main()
