"""am_draw: what every block's layout script shares: the kit's PCells, contacts, vias, labels,
the schematic reader, and the two-row scheme of the small blocks (Rows)"""

# Driven by the schematic: each script reads its cell from cells/NAME.spice and draws every
# device of it once. The array keeps its own track scheme (layout/am_array.py); the small blocks
# (am_lsel, am_lpark, am_pdclamp, am_selrail) use Rows: a fixed track scheme, no router.
#
# Rows, bottom to top:
#   NMOS row: devices with their active's top edge on one line, substrate ties every 15 um
#   channel N: a Metal2 track for every net that an NMOS-row terminal reaches
#   channel P: the same for the PMOS row
#   PMOS row: devices with their active's bottom edge on one line, an n-well a body net
#   left of both: a Metal3 strap for each net that has a track in both channels
# Every terminal reaches its net's track by a straight Metal1 riser: source and drain from the
# PCell's strips, the gate from a contact on a poly bar beside the device's active (on the
# channel side, past the active's right edge), so no two risers share an x and no riser of
# one row enters the other row's channel. Ports are labelled on their straps, or on the left
# end of their one track.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import am_units  # noqa: E402
from am_units import NetlistError, instance, microns, subckt  # noqa: E402

# all sizes in nm
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal5": (67, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal5": (67, 2)}
CONT, CONT_ENC = 160, 70  # contact side; Activ and Metal1 end cover of a contact
V = 190              # via side (Via1 to Via4)
M1_PAD, MX_PAD = 290, 390
RISER_W = 260

# SPICE model -> kit PCell (library SG13_dev): the array's transistors and the MIM
PCELLS = dict(am_units.PCELLS, cap_cmim="cmim")


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layer = {name: self.layout.layer(*ln) for name, ln in LAYERS.items()}
        self.pcells = {}

    def pcell(self, name, params, end=None, setback=0):
        """The kit's PCell; with end 'top' or 'bottom', a copy whose source and drain each
        keep one contact at that end of the diffusion, set back from the gate by setback
        (see one_contact)."""
        key = (name, tuple(sorted(params.items())), end, setback)
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", dict(params))
            if cell is None:
                raise RuntimeError(f"the kit's PCell {name} did not build (KLAYOUT_PATH?)")
            if end is not None:
                cell = self.one_contact(cell, end, setback)
            self.pcells[key] = (cell, shape_of(self.layout, cell))
        return self.pcells[key]

    def one_contact(self, pcell, end, setback):
        """A switch's terminals with one contact each, at the end of the diffusion that faces
        the bus channel, and Metal1 only over it. The PCell's full-width Metal1 strip sits
        0.11 um from the gate along the whole width, and its fringe to the gate poly is about
        24 aF per um in the extraction: a switching gate beside an analog net. One contact
        leaves 0.3 um of strip beside the gate; the switches carry about 1.25 uA, so the
        contact resistance (tens of ohms) against R_on (about 10 kohm) does not count."""
        layout = self.layout
        cell = layout.create_cell(f"{pcell.name}_c1{end[0]}{setback}")
        shape = shape_of(layout, pcell)
        a = shape["activ"]
        gate = shape["poly"][0]
        if len(shape["poly"]) != 1:
            raise RuntimeError(f"{pcell.name}: one contact per terminal is drawn for one finger only")

        def moved(box):
            """A box of the PCell with the diffusion stretched by setback on each side of the
            gate: pieces beside the gate move out, pieces across it grow, the gate stays."""
            if box.left < gate.left and box.right > gate.right:
                return db.Box(box.left - setback, box.bottom, box.right + setback, box.top)
            if box.right <= gate.left:
                return box.moved(-setback, 0)
            if box.left >= gate.right:
                return box.moved(setback, 0)
            return box
        if end == "top":
            cy0, cy1 = a.top - CONT_ENC - CONT, a.top - CONT_ENC
            my0, my1 = cy0 - CONT_ENC, a.top
        else:
            cy0, cy1 = a.bottom + CONT_ENC, a.bottom + CONT_ENC + CONT
            my0, my1 = a.bottom, cy1 + CONT_ENC
        conts = (layout.layer(*LAYERS["Cont"]),)
        metal = (layout.layer(*LAYERS["Metal1"]), layout.layer(8, 2))
        for li in layout.layer_indexes():
            if li in conts or li in metal:
                boxes = (it.shape().bbox().transformed(it.trans())
                         for it in pcell.begin_shapes_rec(li))
                columns = sorted({(b.left, b.right) for b in boxes})
                y0, y1 = (cy0, cy1) if li in conts else (my0, my1)
                for x0, x1 in columns:
                    box = moved(db.Box(x0, y0, x1, y1))
                    rect(cell, li, box.left, box.bottom, box.right, box.top)
                continue
            for it in pcell.begin_shapes_rec(li):
                shape = it.shape()
                if shape.is_box():
                    cell.shapes(li).insert(moved(shape.box.transformed(it.trans())))
                else:
                    cell.shapes(li).insert(shape, it.trans())
        return cell


def shape_of(layout, cell):
    """Activ box, Metal1 strips (left to right) and gate fingers of a PCell, in its frame."""
    def boxes(name):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        return sorted((b for b in region.each()), key=lambda p: p.bbox().left)
    activ = boxes("Activ")
    if not activ:
        raise RuntimeError(f"{cell.name}: no Activ")
    box = activ[0].bbox()
    for other in activ[1:]:
        box += other.bbox()
    return {"activ": box, "m1": [p.bbox() for p in boxes("Metal1")],
            "poly": [p.bbox() for p in boxes("GatPoly")]}


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, side):
    h = side // 2
    rect(cell, layer, x - h, y - h, x + h, y + h)


def union(boxes):
    boxes = list(boxes)
    box = boxes[0]
    for other in boxes[1:]:
        box = box + other
    return box


def params(dev):
    return {"w": f"{dev.w:g}u", "l": f"{dev.l:g}u", "ng": str(dev.ng)}


def stack(drawing, cell, x, y, layers):
    """Via pads and vias at one point, in the order given."""
    for name in layers:
        side = V if name.startswith("Via") else M1_PAD if name == "Metal1" else MX_PAD
        square(cell, drawing.layer[name], x, y, side)


def label(drawing, cell, metal, net, x, y, side=300):
    """A port's text and pin shape on a metal, in the top cell."""
    layout = drawing.layout
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.Text(net, db.Trans(x, y)))
    square(cell, layout.layer(*PIN[metal]), x, y, side)


# ---- the schematic ----------------------------------------------------------------------

class Element:
    """A transistor (d, g, s, b) or a MIM capacitor (top, bottom) of the schematic."""

    def __init__(self, name, nodes, model, values):
        self.name, self.model, self.nodes = name, model, nodes
        self.w = microns(values.get("w", "0"))
        self.l = microns(values.get("l", "0"))
        self.ng = int(values.get("ng", "1"))
        if self.w <= 0 or self.l <= 0:
            raise NetlistError(f"{name}: no w or l")
        if self.mos:
            self.d, self.g, self.s, self.b = nodes
        else:
            self.top, self.bottom = nodes

    @property
    def mos(self):
        return self.model != "cap_cmim"

    @property
    def pmos(self):
        return "pmos" in self.model

    @property
    def hv(self):
        return "_hv_" in self.model


def read_cell(path, name):
    """Ports and elements of one subcircuit, in the order written."""
    ports, body = subckt(path, name)
    found = []
    for words in body:
        if not words[0].lower().startswith("x"):
            raise NetlistError(f"{name}: {words[0]} is not a kit device (LVS refuses ideal elements)")
        positional, values = instance(words)
        model = positional[-1] if positional else ""
        if model not in PCELLS:
            raise NetlistError(f"{words[0]}: no PCell for model {model!r}")
        want = 2 if model == "cap_cmim" else 4
        if len(positional) != want + 1:
            raise NetlistError(f"{words[0]}: {model} needs {want} nodes")
        found.append(Element(words[0], positional[:-1], model, values))
    if not found:
        raise NetlistError(f"{path}: {name} holds no device")
    return ports, found


# ---- the two-row scheme of the small blocks ------------------------------------------------

DEV_GAP = 1000       # active to active in a row; the gate's contact column stands in it
GX = 450             # gate contact centre past the active's right edge
BAR_OFF, BAR_W = 250, 300   # poly bar: its distance from the active, its width
GROUP_GAP = 3200     # between two n-wells of different nets (NW.b1 1.8 um between wells)
OX_GAP = 2400        # between a thick-oxide device and a thin one (the thick oxide's edge)
TAP_GAP = 800        # MOS to tie
TAP_EVERY = 15000    # ties within 20 um of every diffusion (LU.a, LU.b)
WELL = 620           # n-well and thick oxide over an active
CH_MARGIN = 1300     # active edge to the first track
CH_GAP = 900         # channel N's top track to channel P's first
TRACK_W, TRACK_P = 300, 600
STRAP_GAP, STRAP_P = 1500, 600
TAP = {"w": "1u", "l": "1u"}  # 1 um ties (NBL.a)
LONG = 12000        # a device longer than this gets ties along its far side
FAR_EVERY = 10000   # their spacing


class Item:
    """A device or a tie placed in a row."""

    def __init__(self, element, pcell, shape, x, row, net=None):
        self.element, self.pcell, self.shape = element, pcell, shape
        self.x, self.row, self.net = x, row, net
        self.y = 0

    @property
    def activ(self):
        a = self.shape["activ"]
        return db.Box(a.left + self.x, a.bottom + self.y, a.right + self.x, a.top + self.y)


class Rows:
    """A small block in the two-row scheme. The script gives each row's device names in order;
    '|' starts a new group (a gap; in the PMOS row a new n-well). Every transistor of the
    schematic goes in exactly one row; extra pieces (a MIM) join tracks through reach()."""

    def __init__(self, name, spice):
        self.name = name
        self.ports, elements = read_cell(spice, name)
        self.mos = {e.name: e for e in elements if e.mos}
        self.others = [e for e in elements if not e.mos]
        self.drawing = Drawing()
        self.top = self.drawing.layout.create_cell(name)
        self.reached = {"N": {}, "P": {}}    # net -> [x] of every via onto its track
        self.isolated = set()    # NMOS in a p-well of their own, drawn by the block's script

    # ---- placement ----

    def place(self, pmos, nmos):
        listed = [n for n in pmos + nmos if n != "|"]
        missing = sorted(set(self.mos) - set(listed))
        extra = sorted(set(listed) - set(self.mos))
        twice = sorted({n for n in listed if listed.count(n) > 1})
        if missing or extra or twice:
            raise NetlistError(f"{self.name}: rows do not hold each transistor once "
                               f"(missing {missing}, unknown {extra}, twice {twice})")
        for row, names in (("P", pmos), ("N", nmos)):
            for n in names:
                if n != "|" and self.mos[n].pmos != (row == "P"):
                    raise NetlistError(f"{n}: a {'PMOS' if row == 'N' else 'NMOS'} in the {row} row")
                if n != "|" and row == "N" and self.mos[n].b != "VSS" and n not in self.isolated:
                    raise NetlistError(f"{n}: an NMOS body on {self.mos[n].b}, the substrate is VSS")
        self.items = {"P": self.plan_row(pmos, "P"), "N": self.plan_row(nmos, "N")}

    def groups(self, names):
        out, cur = [], []
        for n in names:
            if n == "|":
                if cur:
                    out.append(cur)
                cur = []
            else:
                cur.append(self.mos[n])
        if cur:
            out.append(cur)
        return out

    def plan_row(self, names, row):
        d = self.drawing
        tap_name = "ntap1" if row == "P" else "ptap1"
        items, x = [], 0
        previous = None
        for k, group in enumerate(self.groups(names)):
            # a PMOS group lies in one n-well: one body net
            bodies = {e.b for e in group}
            if row == "P" and len(bodies) != 1:
                raise NetlistError(f"{[e.name for e in group]}: one n-well holds one body net")
            if previous is not None:
                x += GROUP_GAP if row == "P" or previous.hv != group[0].hv else DEV_GAP
                x += self.extra_gap(row, previous, group)
            tie_net = group[0].b
            x = self.tie(items, x, tap_name, tie_net, row, k, group[0].hv)
            last_tap = x
            for e in group:
                if previous is not None and previous.hv != e.hv and items[-1].element is not None:
                    x += OX_GAP - DEV_GAP
                pcell, shape = d.pcell(PCELLS[e.model], params(e))
                if x + shape["activ"].width() - last_tap > TAP_EVERY and items[-1].element is not None:
                    x += TAP_GAP - DEV_GAP
                    x = self.tie(items, x, tap_name, tie_net, row, k, e.hv)
                    last_tap = x
                items.append(Item(e, pcell, shape, x - shape["activ"].left, row))
                items[-1].group, items[-1].hv = k, e.hv
                x += shape["activ"].width() + DEV_GAP
                previous = e
            x += TAP_GAP - DEV_GAP
            x = self.tie(items, x, tap_name, tie_net, row, k, previous.hv) + DEV_GAP
        return items

    def extra_gap(self, row, previous, group):
        """Room that a block's script adds between two groups of a row (none here)."""
        return 0

    def tie(self, items, x, tap_name, net, row, group, hv):
        pcell, shape = self.drawing.pcell(tap_name, TAP)
        items.append(Item(None, pcell, shape, x - shape["activ"].left, row, net))
        items[-1].group, items[-1].hv = group, hv
        return x + shape["activ"].width() + TAP_GAP

    def far_ties(self, row):
        """Ties along the far side of a device longer than LONG (its diffusion would lie more
        than 20 um from the row's ties), on a Metal1 bar to the group's last tie."""
        d, L = self.drawing, self.drawing.layer
        tap_name = "ntap1" if row == "P" else "ptap1"
        pcell, shape = d.pcell(tap_name, TAP)
        ta, m1 = shape["activ"], shape["m1"][0]
        added = []
        for k in sorted({i.group for i in self.items[row]}):
            members = [i for i in self.items[row] if i.group == k]
            long = [i for i in members if i.element is not None and i.activ.width() > LONG]
            if not long:
                continue
            end = members[-1]
            far = max(i.activ.top for i in members) if row == "P" else min(i.activ.bottom for i in members)
            ty = far + TAP_GAP if row == "P" else far - TAP_GAP - ta.height()
            xs = []
            for i in long:
                a = i.activ
                n = max(1, -(-a.width() // FAR_EVERY))
                for j in range(n + 1):
                    xs.append((a.left + (a.width() - ta.width()) * j // n) // 10 * 10)
            for x in xs:
                tie = Item(None, pcell, shape, x - ta.left, row, end.net)
                tie.y, tie.group, tie.hv = ty - ta.bottom, k, end.hv
                self.top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(tie.x, tie.y)))
                added.append(tie)
            bar_y = ty + (m1.top + m1.bottom) // 2 - ta.bottom
            ex = end.x + (m1.left + m1.right) // 2
            rect(self.top, L["Metal1"], min(xs) + m1.left, bar_y - RISER_W // 2, ex + RISER_W // 2,
                 bar_y + RISER_W // 2)
            edge = end.y + (m1.top if row == "P" else m1.bottom)
            rect(self.top, L["Metal1"], ex - RISER_W // 2, edge, ex + RISER_W // 2, bar_y)
        self.items[row] += added

    # ---- terminals ----

    @staticmethod
    def terminals(item):
        """(kind, x, net) of each connection of an item: strips, the gate column, a tie."""
        s = item.shape
        if item.element is None:
            m1 = s["m1"][0]
            return [("tie", item.x + (m1.left + m1.right) // 2, item.net)]
        e = item.element
        out = [("strip", item.x + (m.left + m.right) // 2, e.s if k % 2 == 0 else e.d)
               for k, m in enumerate(s["m1"])]
        out.append(("gate", item.x + s["activ"].right + GX, e.g))
        return out

    def channel_nets(self, row):
        nets = []
        for item in self.items[row]:
            for _, _, net in self.terminals(item):
                if net not in nets:
                    nets.append(net)
        return nets

    def reach(self, net, row, x):
        """A via onto net's track in channel row at x (a piece the script draws itself)."""
        if net not in self.track_y[row]:
            raise NetlistError(f"{net} has no track in channel {row}")
        self.reached[row].setdefault(net, []).append(x)
        return self.track_y[row][net]

    # ---- drawing ----

    def build(self):
        d, L = self.drawing, self.drawing.layer
        nets = {row: self.channel_nets(row) for row in ("N", "P")}
        self.y_n = 0
        y = self.y_n + CH_MARGIN
        self.track_y = {"N": {}, "P": {}}
        for net in nets["N"]:
            self.track_y["N"][net] = y
            y += TRACK_P
        y += CH_GAP - TRACK_P
        for net in nets["P"]:
            self.track_y["P"][net] = y
            y += TRACK_P
        self.y_p = y - TRACK_P + CH_MARGIN
        self.draw_rows()

    def draw_rows(self):
        """Devices and ties at their rows' lines (y_n, y_p), each terminal on its track, the
        far-side ties, the n-wells and the thick oxide; track_y must be set."""
        for row in ("N", "P"):
            for item in self.items[row]:
                a = item.shape["activ"]
                item.y = self.y_p - a.bottom if row == "P" else self.y_n - a.top
                self.top.insert(db.CellInstArray(item.pcell.cell_index(), db.Trans(item.x, item.y)))
                self.connect(item)
        for row in ("N", "P"):
            self.far_ties(row)
        self.wells()

    def connect(self, item):
        L = self.drawing.layer
        row = item.row
        a = item.activ
        edge = a.bottom if row == "P" else a.top
        sign = -1 if row == "P" else 1           # toward the channel
        for kind, x, net in self.terminals(item):
            ty = self.track_y[row][net]
            if kind == "gate":
                fingers = [p.moved(item.x, item.y) for p in item.shape["poly"]]
                bar0, bar1 = edge + sign * BAR_OFF, edge + sign * (BAR_OFF + BAR_W)
                for f in fingers:
                    rect(self.top, L["GatPoly"], f.left, edge, f.right, bar1)
                rect(self.top, L["GatPoly"], fingers[0].left, bar0, x + BAR_W // 2, bar1)
                cy = (bar0 + bar1) // 2
                square(self.top, L["Cont"], x, cy, CONT)
                square(self.top, L["Metal1"], x, cy, RISER_W)
                rect(self.top, L["Metal1"], x - RISER_W // 2, cy, x + RISER_W // 2, ty)
            elif kind == "strip":
                strip = [m for m in item.shape["m1"] if item.x + (m.left + m.right) // 2 == x][0]
                rect(self.top, L["Metal1"], item.x + strip.left, edge, item.x + strip.right, ty)
            else:
                m1 = item.shape["m1"][0].moved(item.x, item.y)
                start = m1.bottom if row == "P" else m1.top
                rect(self.top, L["Metal1"], x - RISER_W // 2, start, x + RISER_W // 2, ty)
            self.reached[row].setdefault(net, []).append(x)
            square(self.top, L["Metal1"], x, ty, M1_PAD)
            square(self.top, L["Via1"], x, ty, V)

    def wells(self):
        """An n-well over each PMOS group; thick oxide over each run of thick-oxide items in a
        group (ties take their neighbours' oxide)."""
        L = self.drawing.layer
        for row in ("N", "P"):
            for k in sorted({i.group for i in self.items[row]}):
                members = sorted((i for i in self.items[row] if i.group == k), key=lambda i: i.x)
                if row == "P":
                    box = union(i.activ for i in members)
                    rect(self.top, L["NWell"], box.left - WELL, box.bottom - WELL,
                         box.right + WELL + GX, box.top + WELL)
                runs = []
                for item in members:
                    if runs and runs[-1][-1].hv == item.hv:
                        runs[-1].append(item)
                    else:
                        runs.append([item])
                for items in runs:
                    if not items[0].hv:
                        continue
                    box = union(i.activ for i in items)
                    low = box.bottom - (WELL + BAR_OFF + BAR_W if row == "P" else WELL)
                    high = box.top + (WELL if row == "P" else WELL + BAR_OFF + BAR_W)
                    rect(self.top, L["ThickGateOx"], box.left - WELL, low, box.right + WELL + GX, high)

    def finish(self):
        """Tracks, straps and port labels; call after every reach()."""
        d, L = self.drawing, self.drawing.layer
        xs = [x for row in ("N", "P") for v in self.reached[row].values() for x in v]
        both = [n for n in self.track_y["P"] if n in self.track_y["N"]]
        both.sort(key=lambda n: (n not in self.ports, self.ports.index(n) if n in self.ports else 0, n))
        left = min(xs) - STRAP_GAP
        self.strap_x = {net: left - k * STRAP_P for k, net in enumerate(both)}
        for row in ("N", "P"):
            for net, ty in self.track_y[row].items():
                used = self.reached[row].get(net, [])
                x0 = self.strap_x.get(net, min(used)) - 300
                rect(self.top, L["Metal2"], x0, ty - TRACK_W // 2, max(used) + 300, ty + TRACK_W // 2)
                if net in self.strap_x:
                    square(self.top, L["Via2"], self.strap_x[net], ty, V)
                elif net in self.ports:
                    label(d, self.top, "Metal2", net, x0 + 150, ty)
        lo = min(self.track_y["N"].values()) - 300
        hi = max(self.track_y["P"].values()) + 300
        for net, x in self.strap_x.items():
            rect(self.top, L["Metal3"], x - TRACK_W // 2, lo, x + TRACK_W // 2, hi)
            if net in self.ports:
                label(d, self.top, "Metal3", net, x, (lo + hi) // 2)
        unlabelled = [p for p in self.ports
                      if p not in self.strap_x and not any(p in self.track_y[r] for r in ("N", "P"))]
        if unlabelled:
            raise NetlistError(f"{self.name}: ports on no track: {unlabelled}")

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.drawing.layout.write(path)
        box = self.top.dbbox()
        return box.width(), box.height()


# ---- packed tracks --------------------------------------------------------------------------

TRACK_END = 300      # Metal2 past a track's last via
TRACK_SPACE = 600    # between two nets' pieces on one track
STRAP_P = 600        # Metal3 strap pitch
VIA_CLEAR = 500      # a strap's Via2 from its own net's Via1s


class PackedRows(Rows):
    """Rows with nets sharing a track where their spans do not overlap, and each net of both
    channels joined by its own Metal3 strap within its span. For blocks with many nets:
    am_lpark on full-length tracks was 124 x 43 um, with 50 to 75 fF of wire on each node."""

    def spans(self):
        xs = {"N": {}, "P": {}}
        for row in ("N", "P"):
            for item in self.items[row]:
                for _, x, net in self.terminals(item):
                    xs[row].setdefault(net, []).append(x)
        return xs

    def place_straps(self, xs):
        """A strap for each net of both channels, inside the overlap of its two spans."""
        def window(net):
            ends = sorted([max(min(xs["N"][net]), min(xs["P"][net])),
                           min(max(xs["N"][net]), max(xs["P"][net]))])
            return ends[0], ends[1]
        both = sorted((n for n in xs["P"] if n in xs["N"]), key=lambda n: window(n)[1] - window(n)[0])
        self.strap_x = {}
        for net in both:
            low, high = window(net)
            middle = (low + high) // 100 * 50
            vias = xs["N"][net] + xs["P"][net]
            candidates = (middle + sign * step for step in range(0, 40000, 50) for sign in (1, -1))
            for x in candidates:
                if (all(abs(x - other) >= STRAP_P for other in self.strap_x.values())
                        and all(abs(x - via) >= VIA_CLEAR for via in vias)):
                    self.strap_x[net] = x
                    break
            else:
                raise NetlistError(f"{net}: no room for its strap")

    def pack(self, xs, row):
        """Left-edge packing: track number of each net of one channel, and the count."""
        pieces = sorted((min(v) - TRACK_END, max(v) + TRACK_END, net)
                        for net, v in self.extended(xs, row).items())
        ends, slot = [], {}
        for left, right, net in pieces:
            free = [k for k, end in enumerate(ends) if end + TRACK_SPACE <= left]
            if free:
                slot[net] = free[0]
                ends[free[0]] = right
            else:
                slot[net] = len(ends)
                ends.append(right)
        return slot, len(ends)

    def extended(self, xs, row):
        return {net: v + ([self.strap_x[net]] if net in self.strap_x else [])
                for net, v in xs[row].items()}

    def build(self):
        xs = self.spans()
        self.place_straps(xs)
        slot_n, count_n = self.pack(xs, "N")
        slot_p, count_p = self.pack(xs, "P")
        # number the N tracks up from the NMOS row, the P tracks down from the PMOS row
        self.y_n = 0
        base_p = self.y_n + CH_MARGIN + (count_n - 1) * TRACK_P + CH_GAP
        self.y_p = base_p + (count_p - 1) * TRACK_P + CH_MARGIN
        self.track_y = {
            "N": {net: self.y_n + CH_MARGIN + k * TRACK_P for net, k in slot_n.items()},
            "P": {net: self.y_p - CH_MARGIN - k * TRACK_P for net, k in slot_p.items()}}
        self.draw_rows()

    def finish(self):
        d, L = self.drawing, self.drawing.layer
        for row in ("N", "P"):
            # check that no reach() has run one net into another's piece of its track
            pieces = sorted((min(v) - TRACK_END, max(v) + TRACK_END, self.track_y[row][net], net)
                            for net, v in self.extended(self.reached, row).items())
            for k, (x0, x1, ty, net) in enumerate(pieces):
                for other in pieces[k + 1:]:
                    if other[2] == ty and other[0] < x1 + TRACK_SPACE:
                        raise NetlistError(f"{net} and {other[3]} overlap on one track")
                rect(self.top, L["Metal2"], x0, ty - TRACK_W // 2, x1, ty + TRACK_W // 2)
                if net in self.strap_x:
                    square(self.top, L["Via2"], self.strap_x[net], ty, V)
                elif net in self.ports:
                    label(d, self.top, "Metal2", net, x0 + 150, ty)
        for net, x in self.strap_x.items():
            low, high = self.track_y["N"][net], self.track_y["P"][net]
            rect(self.top, L["Metal3"], x - TRACK_W // 2, low - 150, x + TRACK_W // 2,
                 high + 150)
            if net in self.ports:
                label(d, self.top, "Metal3", net, x, (low + high) // 2)
        unlabelled = [p for p in self.ports if not any(p in self.track_y[r] for r in ("N", "P"))]
        if unlabelled:
            raise NetlistError(f"{self.name}: ports on no track: {unlabelled}")
