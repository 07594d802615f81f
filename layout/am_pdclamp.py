"""am_pdclamp: the power-down translator and clamps drawn from the kit's PCells
(klayout -zz -r layout/am_pdclamp.py), driven by cells/am_pdclamp.spice"""

# Two rows (layout/am_draw.py, Rows). PMOS row: the VDDL inverter's PMOS in its own well, then
# the VDDA well: the 200 um pull-up, the PDAB inverter's PMOS and the five clamps. NMOS row:
# the VDDL inverter's NMOS, then the translator, its hold-off, the PDAB inverter's NMOS and the
# VBN clamp. The MIM (PDA to VDDA) stands right of the rows: its bottom plate (Metal5, PDA)
# and its top plate (TopMetal1, VDDA, through a Metal5 pad) reach their tracks by via stacks.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import am_draw  # noqa: E402
from am_draw import rect, square, stack  # noqa: E402

ROOT = os.path.dirname(HERE)
SPICE = os.path.join(ROOT, "cells", "am_pdclamp.spice")
GDS = os.environ.get("AM_PDCLAMP_GDS", os.path.join(ROOT, "build", "gds", "am_pdclamp.gds"))

PMOS = ["XIP", "|", "XPAP", "XCGM", "XCG", "XCGP", "XCC", "XCBP", "XMPU"]
NMOS = ["XIN", "|", "XMNT", "XRUK", "XPAN", "XCBN"]
MIM_GAP = 3000       # last riser to the MIM's Metal5
TV1, TM1_W = 420, 1800    # TopVia1 side; TopMetal1 strip width (TM1.a 1.64 um)


def draw_mim(rows):
    """The MIM right of the rows, its two plates on their nets' tracks."""
    d, top = rows.drawing, rows.top
    (cap,) = rows.others
    cell = d.layout.create_cell("cmim", "SG13_dev", {"w": f"{cap.w:g}u", "l": f"{cap.l:g}u"})
    if cell is None:
        raise RuntimeError("the kit's PCell cmim did not build (KLAYOUT_PATH?)")
    box = cell.bbox()                     # the Metal5 plate, 0.6 um past the MIM
    xs = [x for r in ("N", "P") for v in rows.reached[r].values() for x in v]
    x0 = max(xs) + MIM_GAP - box.left
    y0 = (min(rows.track_y["N"].values()) + max(rows.track_y["P"].values())) // 2 - box.center().y
    top.insert(am_draw.db.CellInstArray(cell.cell_index(), am_draw.db.Trans(x0, y0)))
    plate = box.moved(x0, y0)
    # bottom plate: a stack from its own track up to the plate's left edge
    row = "N" if cap.bottom in rows.track_y["N"] else "P"
    xb = plate.left + 600
    yb = rows.reach(cap.bottom, row, xb)
    stack(d, top, xb, yb, ["Via2", "Metal3", "Via3", "Metal4", "Via4"])
    # top plate: TopMetal1 out past the plate's right edge, TopVia1 onto a Metal5 pad, a stack
    row = "P" if cap.top in rows.track_y["P"] else "N"
    xt = plate.right + 1500
    yt = rows.reach(cap.top, row, xt)
    L = d.layer
    tm = am_draw.db.Region(cell.begin_shapes_rec(L["TopMetal1"])).bbox().moved(x0, y0)
    rect(top, L["TopMetal1"], tm.right - 2000, yt - TM1_W // 2, xt + TM1_W // 2, yt + TM1_W // 2)
    square(top, L["TopVia1"], xt, yt, TV1)
    square(top, L["Metal5"], xt, yt, TV1 + 2 * 100)  # M5 over TopVia1 by 0.1 um
    stack(d, top, xt, yt, ["Via2", "Metal3", "Via3", "Metal4", "Via4"])


def main():
    try:
        rows = am_draw.Rows("am_pdclamp", SPICE)
        rows.place(PMOS, NMOS)
        rows.build()
        draw_mim(rows)
        rows.finish()
        w, h = rows.write(GDS)
    except (am_draw.NetlistError, RuntimeError) as error:
        print(f"am_pdclamp.py: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"am_pdclamp.py: wrote {GDS}, {w:.1f} x {h:.1f} um")


main()
