#!/usr/bin/env python3
"""kit_rules: two kit rules measured on a GDS, and the extracted coupling into the analog nets"""

# rules: LU.b (every part of N+ outside an n-well within 20 um of a substrate tie) and the
# wide-metal spacings; prints violation counts. coupling: the capacitors of an extracted
# netlist between switching nets (ports that reach only gates) and VG or each summing node.

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import am_units  # noqa: E402

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
LU_B_UM = 20.0
# (layer, wider than um, parallel run above um, space um)
WIDE = [("Metal1", 0.3, 1.0, 0.22)] + \
       [(m, 0.39, 1.0, 0.24) for m in ("Metal2", "Metal3", "Metal4", "Metal5")] + \
       [(m, 10.0, 10.0, 0.6) for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")] + \
       [("TopMetal2", 5.0, 50.0, 5.0)]
SUMMING = ("S0", "S1", "S2", "S3")


class RuleError(Exception):
    pass


def load(path):
    import klayout.db as db
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, name):
    import klayout.db as db
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b(layout, top):
    """N+ outside n-wells farther than 20 um from every substrate tie: (count, um2)."""
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    well = region(layout, top, "NWell")
    outside = activ - well
    nplus = outside - psd
    ties = outside & psd
    if nplus.is_empty():
        return 0, 0.0
    reach = int(round(LU_B_UM / layout.dbu))
    # sized with round corners would be exact; octagonal sizing reaches at most 8% further
    covered = ties.sized(reach, reach, 2)
    far = (nplus - covered).merged()
    return far.count(), far.area() * layout.dbu ** 2


def wide_spacing(layout, top, name, wider, run, space):
    """Pieces closer than space to a part wider than wider, over a parallel run above run."""
    import klayout.db as db
    metal = region(layout, top, name)
    if metal.is_empty():
        return 0
    dbu = layout.dbu
    half = int(round(wider / dbu / 2)) + 1
    count = 0
    for polygon in metal.each():
        own = db.Region(polygon)
        wide = own.sized(-half).sized(half) & own
        if wide.is_empty():
            continue
        others = metal - own
        if others.is_empty():
            continue
        near = others.interacting(wide.sized(int(round(space / dbu))))
        if near.is_empty():
            continue
        pairs = wide.separation_check(near, int(round(space / dbu)), False, db.Metrics.Projection,
                                      None, int(round(run / dbu)) + 1, None)
        count += pairs.count()
    return count


def gates(layout, top):
    """Transistor gates drawn: GatPoly over Activ, one piece per finger."""
    poly = layout.find_layer(5, 0)
    if poly is None:
        return 0
    import klayout.db as db
    return (db.Region(top.begin_shapes_rec(poly)) & region(layout, top, "Activ")).merged().count()


def transistors(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    with open(path) as handle:
        found = re.findall(r"^x\S*\s.*\bsg13_\w+mos\b", handle.read(), re.M | re.I)
    return len(found)


def rules(path, netlist=None):
    layout, top = load(path)
    if region(layout, top, "Activ").is_empty():
        raise RuleError(f"{path}: no Activ in the top cell's tree")
    if netlist:
        drawn, extracted = gates(layout, top), transistors(netlist)
        if drawn != extracted:
            raise RuleError(f"{path} draws {drawn} gates, {netlist} holds {extracted} transistors: "
                            "not the same circuit")
        print(f"gates = {drawn}")
    count, area = lu_b(layout, top)
    print(f"lu_b_violations = {count}")
    print(f"lu_b_far_um2 = {area:.4g}")
    total = 0
    for name, wider, run, space in WIDE:
        n = wide_spacing(layout, top, name, wider, run, space)
        tag = f"{name.lower()}_{str(space).replace('.', 'p')}"
        print(f"wide_{tag}_violations = {n}")
        total += n
    print(f"wide_violations = {total}")


def read_caps(path):
    """Capacitors of a SPICE netlist: [(a, b, farads)]; a netlist with none fails."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    caps = []
    with open(path) as handle:
        text = handle.read()
    for raw in text.splitlines():
        words = raw.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise RuleError(f"{path}: capacitor line without a value: {raw.strip()}")
        caps.append((words[1], words[2], farads(words[3], path)))
    if not caps:
        raise RuleError(f"{path}: no capacitor in the netlist")
    return caps


def coupling(netlist, schematic):
    ports, found = am_units.read_array(schematic)
    analog = set(am_units.channel_nets(ports, found))
    switching = {p for p in ports if p not in analog}
    if not switching:
        raise RuleError(f"{schematic}: no switching port")
    into = {net: 0.0 for net in ("VG",) + SUMMING}
    for a, b, farads in read_caps(netlist):
        for one, other in ((a, b), (b, a)):
            if one in into and other in switching:
                into[one] += farads
    print(f"cpl_vg_ff = {into['VG'] * 1e15:.4g}")
    for net in SUMMING:
        print(f"cpl_{net.lower()}_ff = {into[net] * 1e15:.4g}")
    print(f"cpl_sum_max_ff = {max(into[n] for n in SUMMING) * 1e15:.4g}")


def farads(text, path):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise RuleError(f"{path}: capacitor value {text!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="what", required=True)
    one = sub.add_parser("rules", help="LU.b and wide-metal spacing on a GDS")
    one.add_argument("gds")
    one.add_argument("--netlist", help="the extracted netlist of this GDS: its transistor count must agree")
    two = sub.add_parser("coupling", help="switching-net coupling in an extracted netlist")
    two.add_argument("netlist")
    two.add_argument("--schematic", default=os.path.join(HERE, "..", "cells", "am_array.spice"))
    args = parser.parse_args(argv)
    try:
        if args.what == "rules":
            rules(args.gds, args.netlist)
        else:
            coupling(args.netlist, args.schematic)
    except (RuleError, am_units.NetlistError) as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
