"""Tests of am_gradient: drawn positions, unit matching in a renumbered netlist, the deck."""

import os
import random
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import am_gradient  # noqa: E402
import am_units  # noqa: E402

import klayout.db as db  # noqa: E402

SCHEMATIC = os.path.join(HERE, "..", "cells", "am_array.spice")


def units():
    ports, found = am_units.read_array(SCHEMATIC)
    return ports, found, am_units.units(ports, found)[0]


def write_gds(folder, where, skip=None):
    """Unit cells at given um places: {unit device name: (x, y)}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("am_array")
    device = layout.create_cell("pmosHV")
    device.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 8, 2))
    tie = layout.create_cell("ntap1")
    tie.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    for name, (x, y) in where.items():
        if name == skip:
            continue
        cell = layout.create_cell(am_gradient.CELL_PREFIX + name)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0, 0)))
        cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(10, 0)))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - 4, y - 1)))
    path = os.path.join(folder, "a.gds")
    layout.write(path)
    return path


def renumbered(folder, seed=1):
    """The schematic as an extractor might write it: devices shuffled and renamed, nets renamed."""
    ports, found, _ = units()
    local = {}
    random.Random(seed).shuffle(found)
    lines = [".subckt am_array " + " ".join(ports)]

    def net(n):
        return n if n in ports else local.setdefault(n, f"net_{len(local)}_{seed}")
    for k, d in enumerate(found):
        lines.append(f"X{k} {net(d.d)} {net(d.g)} {net(d.s)} {net(d.b)} {d.model} w={d.w}u l={d.l}u")
    lines += ["C0 VG SELB0 1e-17", ".ends am_array"]
    path = os.path.join(folder, "x.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path, found


class Gradient(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        _, _, self.units = units()

    def places(self):
        # units left to right in index order, 20 um apart, all in one row
        return {u.main.name: (20.0 * u.index, 5.0) for u in self.units}

    def test_positions(self):
        print("gradient: unit centres read from the drawn unit cells")
        where = am_gradient.positions(write_gds(self.folder, self.places()), self.units)
        self.assertEqual(len(where), 16)
        self.assertAlmostEqual(where["XMU3"][0], 60.0)
        self.assertAlmostEqual(where["XMU3"][1], 5.0)

    def test_missing_unit_fails(self):
        with self.assertRaises(am_gradient.GradientError):
            am_gradient.positions(write_gds(self.folder, self.places(), skip="XMU7"), self.units)

    def test_missing_gds_fails(self):
        with self.assertRaises(am_gradient.GradientError):
            am_gradient.positions(os.path.join(self.folder, "none.gds"), self.units)

    def test_garbled_gds_fails(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"not a stream file")
        with self.assertRaises(am_gradient.GradientError):
            am_gradient.positions(path, self.units)

    def test_offsets_by_group(self):
        print("gradient: each renumbered unit gets a shift of its own group, 0.05 mV/um from the centre")
        gds = write_gds(self.folder, self.places())
        for seed in (1, 2):
            netlist, found = renumbered(self.folder, seed)
            shifts = am_gradient.offsets(SCHEMATIC, netlist, gds)
            self.assertEqual(len(shifts), 16)
            # x centre 150 um: unit i at 20 i um; group g holds units g, g+4, g+8, g+12
            names = {f"X{k}": d for k, d in enumerate(found)}
            for name, value in shifts.items():
                unit = next(u for u in self.units if u.main.d == names[name].d)
                self.assertIn(round(value * 1e3, 6),
                              [round(0.05 * (20.0 * i - 150.0), 6) for i in range(unit.group, 16, 4)])
            by_group = {}
            for name, value in shifts.items():
                unit = next(u for u in self.units if u.main.d == names[name].d)
                by_group.setdefault(unit.group, []).append(value)
            self.assertAlmostEqual(sum(by_group[0]) * 1e3, 0.05 * (0 + 80 + 160 + 240 - 600))
            self.assertAlmostEqual(sum(by_group[3]) * 1e3, 0.05 * (60 + 140 + 220 + 300 - 600))

    def test_unit_count_fails(self):
        gds = write_gds(self.folder, self.places())
        netlist, _ = renumbered(self.folder)
        with open(netlist) as handle:
            text = handle.read()
        text = text.replace("sg13_hv_pmos w=2.8u l=7.0u", "sg13_hv_pmos w=2.8u l=6.0u", 1)
        with open(netlist, "w") as handle:
            handle.write(text)
        with self.assertRaises(am_gradient.GradientError):
            am_gradient.offsets(SCHEMATIC, netlist, gds)

    def test_deck(self):
        print("gradient: the alters go in before the first op, the bench's includes are dropped")
        text = am_gradient.deck({"X12": 1e-3, "X3": -2e-3}, "/h.spice", "/n.spice")
        lines = text.splitlines()
        self.assertNotIn(".include $ROOT/cells/am_master.spice", lines)
        first_op = lines.index("op")
        self.assertEqual(lines[first_op - 2:first_op],
                         ["alter n.xa.x12.nsg13_hv_pmos delvto=0.001", "alter n.xa.x3.nsg13_hv_pmos delvto=-0.002"])
        self.assertEqual(lines[1:3], [".include /h.spice", ".include /n.spice"])


if __name__ == "__main__":
    unittest.main()
