"""am_selrail: the select rail drawn from the kit's PCells (klayout -zz -r layout/am_selrail.py),
driven by cells/am_selrail.spice"""

# Two rows (layout/am_draw.py, Rows) for the transistors, the MOS capacitors as stacks of their
# own. PMOS row, left to right: XMR, the summing-node replica on RD (XRU, XRS, XRC), the PG
# mirror (XMP1, XMGH), XSGH's bias (XSGP, XSGB) and the power-down pull-ups among the GHR, GH and
# GLR devices, then XMPR in its VR well and XMVP in its VSH well. NMOS row: XPD4 and the ND
# mirror (XMN1, XMN2), XMNR and XMVN on GHR, each in an isolated p-well tied to its source (one
# n-well ring on VDDA round both), XMGL, XSGH's bias mirror (XPD5, XSGM, XSGN), XMGD. XMR and
# the ND mirror open their rows: ND's tracks, which run from the strap on the left, are then
# shortest, and ND's wiring sets the loop's second pole (railloop at tt: 74.9 degrees with ND's
# devices mid-row, 76.5 with them first).
# XCHR hangs under the NMOS row and XCGH under it, XCLR stands on the PMOS row, all three
# rising to the channel past the rows' ends (the PMOS row, 84 um since XSGH's bias, reaches past
# XCLR's gate rail, which jogs across on Metal2); XCH stands right of everything over the whole
# height, on VDDA's and VSH's tracks.
#
# A capacitor of 40 or 104 um in one finger holds diffusion more than 20 um from any tie
# (LU.a, LU.b), so each is drawn as parallel pieces of its length, 20 or 26 um wide, with a
# tie stripe above and below every piece; LVS adds the pieces' widths back up. XMVN and XMGD
# are four fingers in the schematic: 10 um tall like XMNR, they bring the capacitors under the
# NMOS row 30 um nearer to it (the block 124 um tall, not 154 with one 40 um finger).

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import am_draw  # noqa: E402
from am_draw import (BAR_OFF, BAR_W, CONT, M1_PAD, PCELLS, RISER_W, V, WELL, NetlistError, db,  # noqa: E402
                     rect, square, union)

ROOT = os.path.dirname(HERE)
SPICE = os.path.join(ROOT, "cells", "am_selrail.spice")
GDS = os.environ.get("AM_SELRAIL_GDS", os.path.join(ROOT, "build", "gds", "am_selrail.gds"))

PMOS = ["XMR", "XRU", "XRS", "XRC", "XMP1", "XMGH", "XPD2", "XSGP", "XSGB", "XSGH", "XPD1", "XPD3",
        "|", "XMPR", "|", "XMVP"]
NMOS = ["XPD4", "XMN1", "XMN2", "|", "XMNR", "|", "XMVN", "|", "XMGL", "XPD5", "XSGM", "XSGN", "XMGD"]
# NMOS whose body is their source, each group in a p-well of its own: nBuLay under it and an
# n-well ring on VDDA around it (the kit's isolbox: ring 1.05 um wide, nBuLay 0.4 um inside the
# ring's outer edge, the ring's tie 0.57 um wide in the n-well); two such groups side by side
# share one wall of the ring
ISOLATED = {"XMNR", "XMVN"}
# capacitor: (fingers side by side, pieces stacked): 80 x 20 um for the 40 um ones, to lie along
# a row; XCH 105 x 116 um, about the rows' height
CAPS = {"XCHR": (2, 1), "XCGH": (2, 1), "XCLR": (2, 1), "XCH": (1, 4)}

TIE_H = 1000         # a tie stripe's height (ptap1 or ntap1 with l = 1u)
TIE_GAP = 800        # an active's plain edge to the tie stripe beside it
GATE_SIDE = 1000     # a piece's gate edge to the tie stripe above it: the poly bar between
BAR_OFF, BAR_W = 250, 300    # poly bar above a piece's active, as the rows' gate bars
BAR_M1 = (270, 530)  # the gate's Metal1 bar over the contacts, above the active
CONT_PITCH = 2000
RAIL = (300, 600)    # the gate rail, right of the pieces' active
STACK_X = -1000      # the stacks' active left of the rows' first tie: room for two risers
STACK_GAP = 1200     # between the two NMOS stacks
SIDE_GAP = 3000      # the rows' right end (gate rails) to XCH's active
ROW_END = 1000       # the PMOS row's last active (a well tie) to XCLR's gate riser, when the row
                     # reaches past XCLR's rail
JOG_Y = 500          # that riser's jog above XCLR's lower edge, within its gate rail
ISO_IN = 1300        # an isolated group's active and gate bars to its ring's inner edge (TGO.b)
ISO_RING = 1050      # the ring's width (n-well)
ISO_NBL = 650        # nBuLay past the ring's inner edge
ISO_ACT = (240, 810)  # the ring's active (its tie), from the ring's inner edge
ISO_OUT = 1500       # the ring's outer edge to any other active
ROW_GAP = 2800       # two groups' ties apart in the NMOS row as am_draw places them
NBULAY = (32, 0)


class IsolatedRows(am_draw.Rows):
    """Rows whose NMOS groups named in ISOLATED stand in p-wells of their own."""

    def __init__(self, name, spice):
        super().__init__(name, spice)
        self.isolated = set(ISOLATED)

    def extra_gap(self, row, previous, group):
        """Room for the rings: a shared wall between two isolated groups, the ring and its
        clearance between an isolated group and a plain one."""
        a, b = previous.name in ISOLATED, group[0].name in ISOLATED
        if row != "N" or not (a or b):
            return 0
        need = 2 * ISO_IN + ISO_RING if a and b else ISO_IN + ISO_RING + ISO_OUT
        return max(0, need - ROW_GAP)

    def isolate(self):
        """nBuLay and the n-well ring around each isolated group, the ring's active along its
        bottom and its left wall (no row's riser crosses them) with contacts every micron
        (LU.d), taken to VDDA's track up the left wall; returns the rings' lowest outer edge."""
        L = self.drawing.layer
        nbl = self.drawing.layout.layer(*NBULAY)
        groups = sorted({i.group for i in self.items["N"]
                         if i.element is not None and i.element.name in ISOLATED})
        if not groups:
            return None
        wells, buried, inners = db.Region(), db.Region(), []
        for k in groups:
            members = [i for i in self.items["N"] if i.group == k]
            bodies = {i.element.b for i in members if i.element is not None}
            if any(i.element is not None and i.element.name not in ISOLATED for i in members):
                raise NetlistError(f"group {k}: isolated and plain NMOS in one p-well")
            if len(bodies) != 1:
                raise NetlistError(f"group {k}: one isolated p-well holds one body net")
            box = union(i.activ for i in members)
            inner = db.Box(box.left, box.bottom, box.right, box.top + BAR_OFF + BAR_W).enlarged(ISO_IN, ISO_IN)
            wells += db.Region(inner.enlarged(ISO_RING, ISO_RING)) - db.Region(inner)
            buried += db.Region(inner.enlarged(ISO_NBL, ISO_NBL))
            inners.append(inner)
        self.top.shapes(L["NWell"]).insert(wells.merged())
        self.top.shapes(nbl).insert(buried.merged())
        # the tie: an L of active along the bottom and the left wall, one Metal1 over it
        a0, a1 = ISO_ACT
        mid = (a0 + a1) // 2
        low = min(i.bottom for i in inners)
        left = min(i.left for i in inners)
        right = max(i.right for i in inners)
        top = max(i.top for i in inners)
        for box in (db.Box(left - a1, low - a1, right + a1, low - a0),
                    db.Box(left - a1, low - a1, left - a0, top + a1)):
            rect(self.top, L["Activ"], box.left, box.bottom, box.right, box.top)
        x, y = left - mid, low - mid
        for cx in range(x, right, 1000):
            square(self.top, L["Cont"], cx, y, CONT)
        for cy in range(y + 1000, top, 1000):
            square(self.top, L["Cont"], x, cy, CONT)
        rect(self.top, L["Metal1"], x - M1_PAD // 2, y - M1_PAD // 2, right, y + M1_PAD // 2)
        ty = self.reach("VDDA", "N", x)
        rect(self.top, L["Metal1"], x - M1_PAD // 2, y - M1_PAD // 2, x + M1_PAD // 2, ty)
        square(self.top, L["Metal1"], x, ty, M1_PAD)
        square(self.top, L["Via1"], x, ty, V)
        return low - ISO_RING


class Stack:
    """A MOS capacitor (source, drain and body on one net) in its own cell: pieces of the same
    length stacked, each a PCell of one or more fingers, a tie stripe above and below every
    piece. Frame: the top tie stripe's top at y = 0, the active from x = 0 to width, the gate
    rail right of it. Every piece has its gate bar on its top edge; its left strip runs the
    stack's height as the rail of the other net, its other strips reach down to the tie below."""

    def __init__(self, rows, element, fingers, pieces):
        d, L = rows.drawing, rows.drawing.layer
        if not (element.s == element.d == element.b):
            raise NetlistError(f"{element.name}: not a MOS capacitor (source, drain and body differ)")
        width_nm = round(element.w * 1000)
        if width_nm % (10 * fingers * pieces):
            raise NetlistError(f"{element.name}: {element.w:g} um does not split into "
                               f"{fingers * pieces} fingers")
        self.gate, self.net, self.pmos = element.g, element.s, element.pmos
        piece, shape = d.pcell(PCELLS[element.model], {"w": f"{width_nm // pieces / 1000:g}u",
                                                      "l": f"{element.l:g}u", "ng": str(fingers)})
        a, strips, polys = shape["activ"], shape["m1"], shape["poly"]
        if a.left != 0 or a.bottom != 0 or len(strips) != fingers + 1:
            raise NetlistError(f"{element.name}: a piece's PCell is not {fingers} fingers at the origin")
        self.width, h = a.width(), a.height()
        self.cell = cell = d.layout.create_cell(f"am_selrail_{element.name.lower()}")
        tie, tshape = d.pcell("ntap1" if self.pmos else "ptap1",
                              {"w": f"{self.width / 1000:g}u", "l": f"{TIE_H / 1000:g}u"})
        # place the pieces from the top, each with a tie stripe above it and one below the last
        tops, ties = [], [-TIE_H]
        y = -TIE_H - GATE_SIDE
        for _ in range(pieces):
            tops.append(y)
            ties.append(y - h - TIE_GAP - TIE_H)
            y -= h + TIE_GAP + TIE_H + GATE_SIDE
        self.bottom = ties[-1]
        for top in tops:
            cell.insert(db.CellInstArray(piece.cell_index(), db.Trans(0, top - h)))
        for bottom in ties:
            cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(0, bottom - tshape["activ"].bottom)))
        # join each piece's gate: its fingers up to a poly bar, contacts, a Metal1 bar to the rail
        for top in tops:
            for p in polys:
                rect(cell, L["GatPoly"], p.left, top, p.right, top + BAR_OFF + BAR_W)
            rect(cell, L["GatPoly"], polys[0].left, top + BAR_OFF, polys[-1].right, top + BAR_OFF + BAR_W)
            x = polys[0].left + 360
            while x + CONT // 2 + 70 <= polys[-1].right:
                square(cell, L["Cont"], x, top + BAR_OFF + BAR_W // 2, CONT)
                x += CONT_PITCH
            rect(cell, L["Metal1"], polys[0].left + 210, top + BAR_M1[0], self.width + RAIL[1], top + BAR_M1[1])
        self.rail_x = self.width + (RAIL[0] + RAIL[1]) // 2
        rect(cell, L["Metal1"], self.width + RAIL[0], tops[-1] + BAR_M1[0], self.width + RAIL[1], 0)
        # join the other net: the left strips as one rail through every tie, the others down
        # to the tie below their piece (to its middle)
        left = strips[0]
        self.net_x = (left.left + left.right) // 2
        rect(cell, L["Metal1"], left.left, ties[-1] + TIE_H // 2, left.right, ties[0] + TIE_H // 2)
        for top in tops:
            for strip in strips[1:]:
                rect(cell, L["Metal1"], strip.left, top - h - TIE_GAP - TIE_H // 2, strip.right, top - h)
        # cover the stack: one thick oxide, and for a PMOS one n-well on its net
        for name in ("ThickGateOx", "NWell") if self.pmos else ("ThickGateOx",):
            rect(cell, L[name], -WELL, self.bottom - WELL, self.width + WELL, WELL)

    @property
    def height(self):
        return -self.bottom


def riser(rows, row, net, x, y0, width=RISER_W):
    """A Metal1 riser from y0 to net's track in channel row, with its via."""
    L = rows.drawing.layer
    ty = rows.reach(net, row, x)
    rect(rows.top, L["Metal1"], x - width // 2, y0, x + width // 2, ty)
    square(rows.top, L["Metal1"], x, ty, M1_PAD)
    square(rows.top, L["Via1"], x, ty, V)


def jog(rows, x0, x1, y):
    """A Metal2 jog at height y from a Metal1 rail at x0 to x1, a Via1 at each end."""
    L = rows.drawing.layer
    for x in (x0, x1):
        square(rows.top, L["Metal1"], x, y, M1_PAD)
        square(rows.top, L["Via1"], x, y, V)
        square(rows.top, L["Metal2"], x, y, M1_PAD)
    rect(rows.top, L["Metal2"], x0, y - RISER_W // 2, x1, y + RISER_W // 2)


def place_caps(rows, stacks, ring_low=None):
    """The 40 um capacitors behind the rows, their rails rising past the rows' ends into the
    channel; XCH right of everything, on VSH's and VDDA's tracks; below the isolation rings'
    lowest edge (ring_low) by ISO_OUT."""
    L = rows.drawing.layer
    top = rows.top
    for name in ("XCHR", "XCGH", "XCLR"):
        if stacks[name].width != stacks["XCHR"].width:
            raise NetlistError(f"{name}: the 40 um capacitors are drawn as one shape")
    x1 = min(i.activ.left for r in ("N", "P") for i in rows.items[r]) + STACK_X
    width, rail_w = stacks["XCHR"].width, RAIL[1] - RAIL[0]
    # hang XCHR under the NMOS row, and XCGH under XCHR mirrored, so that its gate rail rises
    # on the left past XCHR; join their ties
    under = min(i.activ.bottom for i in rows.items["N"]) - TIE_GAP
    if ring_low is not None:
        under = min(under, ring_low - ISO_OUT)
    a, b = stacks["XCHR"], stacks["XCGH"]
    yb = under - a.height - STACK_GAP
    top.insert(db.CellInstArray(a.cell.cell_index(), db.Trans(x1, under)))
    top.insert(db.CellInstArray(b.cell.cell_index(), db.Trans(db.Trans.M90, x1 + width, yb)))
    riser(rows, "N", a.net, x1 + a.net_x, under - TIE_H // 2)
    riser(rows, "N", a.gate, x1 + a.rail_x, under, rail_w)
    riser(rows, "N", b.gate, x1 + width - b.rail_x, yb, rail_w)
    centre = x1 + width // 2
    rect(top, L["Metal1"], centre - 1000, under - a.height + TIE_H // 2, centre + 1000, yb - TIE_H // 2)
    # stand XCLR on the PMOS row, mirrored, its rails down past the row's ends
    c = stacks["XCLR"]
    over = max(i.activ.top for i in rows.items["P"]) + TIE_GAP
    top.insert(db.CellInstArray(c.cell.cell_index(), db.Trans(db.Trans.M0, x1, over)))
    riser(rows, "P", c.net, x1 + c.net_x, over + TIE_H // 2)
    # its gate rail comes down past the PMOS row's end; where the row reaches past the rail, by
    # a Metal2 jog across the stack's bottom tie
    xr = x1 + c.rail_x
    p_end = max(i.activ.right for i in rows.items["P"]) + ROW_END + rail_w // 2
    if p_end > xr - rail_w:
        yj = over + JOG_Y
        jog(rows, xr, p_end, yj)
        xr, y0 = p_end, yj
    else:
        y0 = over
    riser(rows, "P", c.gate, xr, y0, rail_w)
    # centre XCH on the rows' height, right of the capacitors' rails; take VDDA by Metal1 onto
    # its left rail, VSH over it to its gate rail
    stack = stacks["XCH"]
    low, high = yb - b.height, over + c.height
    x = max(x1 + width + RAIL[1], xr + rail_w // 2) + SIDE_GAP
    y = (low + high + stack.height) // 2
    top.insert(db.CellInstArray(stack.cell.cell_index(), db.Trans(x, y)))
    xv = x - WELL - M1_PAD
    ty = rows.reach(stack.net, "N", xv)
    square(top, L["Metal1"], xv, ty, M1_PAD)
    square(top, L["Via1"], xv, ty, V)
    rect(top, L["Metal1"], xv, ty - RISER_W // 2, x + stack.net_x, ty + RISER_W // 2)
    xg = x + stack.rail_x
    ty = rows.reach(stack.gate, "P", xg)
    square(top, L["Metal1"], xg, ty, M1_PAD)
    square(top, L["Via1"], xg, ty, V)


def main():
    try:
        rows = IsolatedRows("am_selrail", SPICE)
        # take the capacitors out of the rows
        caps = {name: rows.mos.pop(name) for name in CAPS}
        rows.place(PMOS, NMOS)
        rows.build()
        ring_low = rows.isolate()
        stacks = {name: Stack(rows, caps[name], *CAPS[name]) for name in CAPS}
        place_caps(rows, stacks, ring_low)
        rows.finish()
        w, h = rows.write(GDS)
    except (NetlistError, RuntimeError) as error:
        print(f"am_selrail.py: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"am_selrail.py: wrote {GDS}, {w:.1f} x {h:.1f} um")


main()
