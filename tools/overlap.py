#!/usr/bin/env python3
"""overlap: the drain-switch overlap stretched to about 20 ns at tt, outside CI.

The drain switches hand over make-before-break; am_lsel sets the overlap by the delay
capacitor XCW on its node W, charged by the starved pull-up XM7. Stretching the overlap
gives the summing-node tie's share of the rotation mismatch, against the product's own mc with
the same seeds. This script writes a scratch
copy of am_lsel under build/overlap/ with XCW wider, and only that changed, and a scratch
configuration (the project's cells and benches, tt from the lock as a plain corner, the mc
rows with their samples, no locked include) that simulates the scratch cell in place of the
product's. It then runs the benches asked for there.

    make overlap                                  func at tt, then mc with 30 samples, -j 4
    python3 tools/overlap.py func                 one rotation, the overlap and errors
    python3 tools/overlap.py mc --samples 30 -j 4
    python3 tools/overlap.py --xcw-w 3 --folder build/overlap_w3 func
                                                  the product's XCW, as a check of the route

Results land in FOLDER/BENCH_tt (build/overlap by default); the scratch files are never
committed. The shifters' own bench (lsel) includes cells/am_lsel.spice itself and so is not
run here.
"""

import argparse
import os
import re
import sys
import tomllib

from crossings import project_tables, run_all, table

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCE = "signoff/ankle_mirror.toml"
LIMITS = "signoff/ankle_mirror.limits.toml"
CELL = "cells/am_lsel.spice"
FOLDER = "build/overlap"

# XCW w in um (l = 3 um as drawn); overlap min to max over a rotation, func at tt, extracted
# array: 3 um 7.8 to 8.1 ns, 10 um 12.0 to 12.3, 13 um 13.8 to 14.1, 22 um 19.0 to 19.3,
# 24 um 20.2 to 20.4
XCW_W_UM = 24.0

# the delay capacitor's line in cells/am_lsel.spice
XCW = re.compile(r"^(XCW VSS W VSS VSS sg13_hv_nmos w=)([0-9.]+)u( l=3u ng=1)(.*)$", re.M)


def stretched_cell(text, xcw_w_um):
    """am_lsel's text with only XCW's width changed."""
    found = XCW.findall(text)
    if len(found) != 1:
        raise SystemExit(f"overlap: {CELL}: expected one XCW line of the known form, found {len(found)}")
    note = f"  ; scratch: w {found[0][1]}u -> {xcw_w_um:g}u, overlap stretched"
    return XCW.sub(lambda match: f"{match.group(1)}{xcw_w_um:g}u{match.group(3)}{note}", text)


def scratch(scratch_cell):
    """The project's configuration with the scratch am_lsel, tt and the mc rows, no locked include."""
    with open(os.path.join(ROOT, SOURCE), "rb") as handle:
        config = tomllib.load(handle)
    with open(os.path.join(ROOT, LIMITS), "rb") as handle:
        limits = tomllib.load(handle)
    cells = [cell for cell in config.get("cell", []) if cell["name"] != "am_lsel"]
    cells.append({"name": "am_lsel", "schematic": scratch_cell})
    parts = project_tables(config, "Scratch configuration for the stretched overlap; written by tools/overlap.py",
                           "stretched overlap: the whole circuit only", cells)
    corners = [corner for corner in limits.get("corner", []) if corner["name"] == "tt"]
    if len(corners) != 1:
        raise SystemExit(f"overlap: {LIMITS}: no tt corner")
    parts.append(table("[[corner]]", corners[0]))
    # the mc rows, so that mc draws its samples here; their limits are the lock's, for reading only
    rows = [row for row in limits.get("spec", []) + config.get("spec", [])
            if row["figure"].startswith("mc.")]
    if not rows:
        raise SystemExit("overlap: no mc rows to take the samples from")
    for row in rows:
        parts.append(table("[[spec]]", row))
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("benches", nargs="*", default=["func", "mc"])
    parser.add_argument("--xcw-w", type=float, default=XCW_W_UM, help="XCW width in um")
    parser.add_argument("--samples", default="30")
    parser.add_argument("-j", "--jobs", default="1")
    parser.add_argument("--folder", default=FOLDER, help="scratch folder under build/")
    parser.add_argument("--write-only", action="store_true")
    args = parser.parse_args(argv)
    if args.benches and "lsel" in args.benches:
        parser.error("lsel includes the product's cell itself: run func or mc")
    folder = os.path.relpath(os.path.join(ROOT, args.folder), ROOT)
    if not folder.startswith("build" + os.sep):
        parser.error("the scratch folder must lie under build/")
    config, cell = f"{folder}/overlap.toml", f"{folder}/am_lsel.spice"
    os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
    with open(os.path.join(ROOT, CELL)) as handle:
        text = handle.read()
    with open(os.path.join(ROOT, cell), "w") as handle:
        handle.write(stretched_cell(text, args.xcw_w))
    with open(os.path.join(ROOT, config), "w") as handle:
        handle.write(scratch(cell))
    print(f"overlap: wrote {cell} (XCW w={args.xcw_w:g}u) and {config}", flush=True)
    if args.write_only:
        return 0
    commands = [["signoff", "sim", config, bench, "--corner", "tt", "-j", args.jobs,
                 "--out", f"{folder}/{bench}_tt"] + (["--samples", args.samples] if bench == "mc" else [])
                for bench in args.benches]
    return run_all("overlap", commands)


if __name__ == "__main__":
    sys.exit(main())
