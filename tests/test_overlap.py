"""Tests of overlap: the scratch am_lsel and its configuration."""

import os
import sys
import tomllib
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import overlap  # noqa: E402

CELL = os.path.join(HERE, "..", overlap.CELL)


class Overlap(unittest.TestCase):
    def setUp(self):
        with open(CELL) as handle:
            self.text = handle.read()

    def test_only_xcw_changes(self):
        print("overlap: the scratch cell differs from the product's in XCW's width alone")
        stretched = overlap.stretched_cell(self.text, 24).splitlines()
        product = self.text.splitlines()
        self.assertEqual(len(stretched), len(product))
        changed = [(a, b) for a, b in zip(product, stretched) if a != b]
        self.assertEqual(len(changed), 1)
        self.assertTrue(changed[0][0].startswith("XCW VSS W VSS VSS sg13_hv_nmos w=3u l=3u"))
        self.assertTrue(changed[0][1].startswith("XCW VSS W VSS VSS sg13_hv_nmos w=24u l=3u ng=1"))

    def test_missing_or_doubled_xcw_fails(self):
        line = next(line for line in self.text.splitlines() if line.startswith("XCW"))
        for text in (self.text.replace(line, ""), self.text.replace(line, line + "\n" + line)):
            with self.assertRaises(SystemExit):
                overlap.stretched_cell(text, 11)

    def test_configuration(self):
        print("overlap: scratch configuration with the scratch cell, tt and the mc rows, no include")
        config = tomllib.loads(overlap.scratch("build/overlap/am_lsel.spice"))
        self.assertNotIn("include", config)
        cells = {cell["name"]: cell for cell in config["cell"]}
        self.assertEqual(cells["am_lsel"]["schematic"], "build/overlap/am_lsel.spice")
        self.assertEqual(cells["am_array"]["parasitics"], "c")
        self.assertEqual([corner["name"] for corner in config["corner"]], ["tt"])
        self.assertEqual(config["corner"][0]["vdd"], 3.3)
        rows = {row["name"]: row for row in config["spec"]}
        self.assertEqual(rows["rotation_match"]["samples"], 30)
        self.assertTrue(all(row["figure"].startswith("mc.") for row in config["spec"]))


if __name__ == "__main__":
    unittest.main()
