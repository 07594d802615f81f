"""am_array: the unit array drawn from the kit's PCells (klayout -zz -r layout/am_array.py)"""

# Fixed track scheme for this array, driven by the schematic cells/am_array.spice:
#   row (bottom to top): lower control channel (Metal4; VDDA shields beside each park line
#   and toward line 1), line 1 (the shared VDDA n-well: unit, drain-side PMOS with the dump
#   switch next to the unit, n-well ties), bus channel (Metal2 tracks, each analog net
#   between VDDA shields), line 2 (gate-side PMOS in n-wells at their body net, NMOS,
#   substrate ties), upper control channel (Metal4).
#   Metal3: a VDDA plate over line 1, the bus channel and line 2.
#   Left of the rows: Metal3 straps join the rows' bus tracks; right: Metal5 straps join
#   the rows' control tracks, the gate-side lines' first, each strap as tall as its tracks;
#   row B's lower tracks pass those on Metal2 under a VDDA Metal3 plate. Ports are labelled
#   on the straps.
#   Every switch (all but the units and the dummies) is a copy of the kit's PCell with one
#   contact per terminal at the end facing the bus channel; the gate-side switches' contacts
#   also stand 0.41 um from the gate (H3: coupling of switching gates into VG and S0..S3).

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import am_units  # noqa: E402
from am_draw import (M1_PAD, MX_PAD, RISER_W, TEXT, V, Drawing, label, params, rect,  # noqa: E402
                     square, stack)

ROOT = os.path.dirname(HERE)
SPICE = os.environ.get("AM_ARRAY_SPICE", os.path.join(ROOT, "cells", "am_array.spice"))
GDS = os.environ.get("AM_ARRAY_GDS", os.path.join(ROOT, "build", "gds", "am_array.gds"))

# common centroid: group of each tile position, left to right
ROW_A = [0, 1, 2, 3, 3, 2, 1, 0]
ROW_B = [3, 2, 1, 0, 0, 1, 2, 3]

# all sizes in nm
GAP = 700            # activ to activ inside one region
TAP_GAP = 800        # MOS to tie: pSD 0.18 um each side and room
WELL = 620           # n-well over P+ and N+ (thick oxide)
WELL_TO_N = 1200     # n-well edge to thick-oxide N+ outside
TRACK_W, TRACK_P = 300, 600
# control tracks and their straps 0.9 um apart: at 0.3 um two Metal4 neighbours couple about
# 0.15 fF/um, which made each line about 260 fF and slowed the select edges
CTL_P = 1200
PLATE_CLEAR = 880    # plate edge to the first control track
CH_MARGIN = 1300     # device edge to the first bus track
CTL_MARGIN = 1500    # device edge to the first control track
POLY_EXT, CONT_Y = 530, 380
# gate-side switches: their one contact a further 0.3 um from the gate (0.41 um in all), so
# that the Metal1 on VG sees less of its switch's own gate (coupling_vg)
SETBACK = 300
STRAP_GAP = 3000     # row edge to the first strap
TAP = {"w": "1u", "l": "1u"}  # 1 um ties (NBL.a)
TAP_EVERY = 16000    # n-well tie spacing along line 1
GROUP_GAP = 1600     # between a switch and its compensators and the next switch
DUMP = "DMPB"        # the dump switch's line
DIVE = 2000          # gate-side straps to the dived tracks' vias
STRAP_SPLIT = 2 * DIVE  # gate-side straps to the other control straps
WIDE_SPACE = 600     # a wide Metal3 plate to other Metal3
# lower control channel: a VDDA shield track between each park line and the select line above
# it, and one between the channel and line 1, joined to the n-well ties; a 2 V select edge
# beside PRKB kicked it 0.3 to 0.5 V, which the park switch's gate carried into the unit gate,
# and the top select tracks put 1.2 to 1.5 aF on the unit gates above them (vg_swing)
SHIELDED = "PRKB"


class Placed:
    """A device or tie in a tile: where it sits and which net each piece goes to."""

    def __init__(self, device, pcell, shape, x, y, line, ports, unit=None):
        self.device, self.pcell, self.shape = device, pcell, shape
        self.x, self.y, self.line = x, y, line
        self.ports = ports
        self.unit = unit

    def key(self, net):
        """A local net by its place in the unit (the same track in every tile)."""
        if self.unit is not None and net in self.unit.local:
            return self.unit.slot(net)
        return net

    @property
    def activ(self):
        a = self.shape["activ"]
        return db.Box(a.left + self.x, a.bottom + self.y, a.right + self.x, a.top + self.y)


def paired(net):
    """Control tracks by index first: a line and its complement (SELB3, SELT3) side by side."""
    head, n = natural(net)
    return (n, head)


def natural(net):
    head = net.rstrip("0123456789")
    tail = net[len(head):]
    return (head, int(tail) if tail else -1)


class Array:
    def __init__(self, spice):
        self.ports, found = am_units.read_array(spice)
        self.units, self.dummies = am_units.units(self.ports, found)
        if len(self.units) != 16 or len(self.dummies) != 4:
            raise am_units.NetlistError(f"{len(self.units)} units and {len(self.dummies)} dummies; "
                                        "the plan has 16 and 4")
        self.well = self.units[0].main.b
        self.channel = am_units.channel_nets(self.ports, found)
        self.drawing = Drawing()
        self.top = self.drawing.layout.create_cell("am_array")

    # ---- classes of nets ------------------------------------------------------------

    def is_control(self, net):
        return net in self.ports and net not in self.channel

    def line_of(self, device):
        return 1 if device.pmos and device.b == self.well else 2

    # ---- the tile template ------------------------------------------------------------

    @staticmethod
    def switch_groups(devices):
        """Each switch with the devices that follow it in the schematic with drain and source
        on one net (its compensating devices): those on the switch's source strip to its
        left, those on its drain strip to its right, so each shares a net with its side."""
        groups = []
        for dev in devices:
            if dev.d == dev.s and groups:
                groups[-1].append(dev)
            else:
                groups.append([dev])
        ordered = []
        for switch, *extra in groups:
            left = [e for e in extra if e.d == switch.s]
            right = [e for e in extra if e.d != switch.s]
            ordered.append(left + [switch] + right)
        return ordered

    def on_drain(self, dev, main, line1):
        """A device of a switch group whose switch touches the unit's drain."""
        for group in self.switch_groups([d for d in line1]):
            if dev in group:
                return any(main.d in (g.d, g.s) for g in group)
        return main.d in (dev.d, dev.s)

    def plan_tile(self, devices, unit):
        """x places of the devices and ties of a tile, lines 1 and 2, in tile frame."""
        d = self.drawing
        line1 = [dev for dev in devices if self.line_of(dev) == 1]
        line2 = [dev for dev in devices if self.line_of(dev) == 2]
        starts = set()
        if unit is not None:
            main = unit.main
            line1.remove(main)
            groups = self.switch_groups(line1)
            starts = {group[0].name for group in groups}
            line1 = [dev for group in groups for dev in group]
            # drain side first: groups on the unit's drain, then the rest; on the drain side
            # the dump switch beside the unit, since its lines stay still while the unit runs
            # (a select line's gate riser 0.7 um from the unit's gate put 3.5 aF on it: vg_swing)
            still = {dev.name for group in groups for dev in group
                     if any(natural(g.g)[0] == DUMP for g in group if g.d != g.s)}
            line1.sort(key=lambda dev: (0 if self.on_drain(dev, main, line1) else 1,
                                        0 if dev.name in still else 1))
            line1.insert(0, main)
        placed = []
        x = 0
        last_tap = 0   # the tile before ends with a tie
        for k, dev in enumerate(line1):
            end = "top" if unit is not None and dev is not unit.main else None
            pcell, shape = d.pcell(am_units.PCELLS[dev.model], params(dev), end)
            if k > 1 and dev.name in starts:
                # switch groups apart: a summing-node strip far from the next group's gates
                x += GROUP_GAP - GAP
            if x + shape["activ"].width() - last_tap > TAP_EVERY:
                # an n-well tie within reach of every P+ (LU.a, 20 um)
                x += TAP_GAP - GAP
                tap, tshape = d.pcell("ntap1", TAP)
                placed.append(Placed(None, tap, tshape, x - tshape["activ"].left, 0, 1, self.well, unit))
                x += tshape["activ"].width() + TAP_GAP
                last_tap = x
            placed.append(Placed(dev, pcell, shape, x - shape["activ"].left, 0, 1, None, unit))
            x += shape["activ"].width() + GAP
        x += TAP_GAP - GAP
        pcell, shape = d.pcell("ntap1", TAP)
        placed.append(Placed(None, pcell, shape, x - shape["activ"].left, 0, 1, self.well, unit))
        end1 = x + shape["activ"].width()
        x, wells = WELL, []
        bodies = []
        for dev in line2:
            if dev.pmos and dev.b not in bodies:
                bodies.append(dev.b)
        for body in bodies:
            first = x
            for dev in line2:
                if dev.pmos and dev.b == body:
                    pcell, shape = d.pcell(am_units.PCELLS[dev.model], params(dev), "bottom", SETBACK)
                    placed.append(Placed(dev, pcell, shape, x - shape["activ"].left, 0, 2, None, unit))
                    x += shape["activ"].width() + GAP
            x += TAP_GAP - GAP
            pcell, shape = d.pcell("ntap1", TAP)
            placed.append(Placed(None, pcell, shape, x - shape["activ"].left, 0, 2, body, unit))
            x += shape["activ"].width()
            wells.append((body, first - WELL, x + WELL))
            x += WELL + WELL_TO_N
        nmos = [dev for dev in line2 if not dev.pmos]
        if nmos:
            for dev in nmos:
                pcell, shape = d.pcell(am_units.PCELLS[dev.model], params(dev), "bottom", SETBACK)
                placed.append(Placed(dev, pcell, shape, x - shape["activ"].left, 0, 2, None, unit))
                x += shape["activ"].width() + GAP
            x += TAP_GAP - GAP
            pcell, shape = d.pcell("ptap1", TAP)
            placed.append(Placed(None, pcell, shape, x - shape["activ"].left, 0, 2, "VSS", unit))
            x += shape["activ"].width() + WELL_TO_N + WELL
        elif line2:
            x += 1800
        end2 = x if line2 else 0
        width = max(end1 + TAP_GAP, end2 + (0 if nmos else WELL_TO_N))
        return placed, wells, width

    def pieces(self, p):
        """(kind, x0, x1, net, toward channel) of each connection of a placed item, tile frame."""
        out = []
        s = p.shape
        if p.device is None:
            m1 = s["m1"][0]
            cx = p.x + (m1.left + m1.right) // 2
            out.append(("tap", cx, p.ports))
            return out
        dev = p.device
        for k, strip in enumerate(s["m1"]):
            net = dev.s if k % 2 == 0 else dev.d
            out.append(("strip", (p.x + strip.left, p.x + strip.right), net))
        finger = s["poly"][0]
        out.append(("gate", p.x + (finger.left + finger.right) // 2, dev.g))
        return out

    def channel_order(self, tiles):
        """Bus-channel nets from bottom to top: line 1's only, both lines', line 2's only."""
        use = {}
        for placed in tiles:
            for p in placed:
                for piece in self.pieces(p):
                    net = p.key(piece[2])
                    if piece[0] == "gate" and self.is_control(net):
                        continue
                    use.setdefault(net, set()).add(p.line)
        nets = [n for n in use if n != "VDDA"]
        nets.sort(key=lambda n: (sorted(use[n]) != [1], sorted(use[n]) == [2], n.startswith("@"),
                                 natural(n)))
        tracks = ["VDDA"]
        for n in nets:
            tracks += [n, "VDDA"]
        return tracks

    def control_order(self, tiles, line):
        nets = set()
        for placed in tiles:
            for p in placed:
                if p.line == line:
                    for piece in self.pieces(p):
                        if piece[0] == "gate" and self.is_control(piece[2]):
                            nets.add(piece[2])
        return sorted(nets, key=paired)

    # ---- drawing ------------------------------------------------------------------------

    def build(self):
        d = self.drawing
        L = d.layer
        order = {}
        for row, groups in (("A", ROW_A), ("B", ROW_B)):
            for g in groups:
                order.setdefault(g, [])
        members = {g: [u for u in self.units if u.group == g] for g in range(4)}
        rows = {"A": [], "B": []}
        taken = {g: 0 for g in range(4)}
        for row, groups in (("A", ROW_A), ("B", ROW_B)):
            for g in groups:
                rows[row].append(members[g][taken[g]])
                taken[g] += 1
        unit_plan = {u.index: self.plan_tile(u.devices, u) for u in self.units}
        dummy_plan = {dev.name: self.plan_tile([dev], None) for dev in self.dummies}
        for plan in list(unit_plan.values()) + list(dummy_plan.values()):
            pass
        all_placed = [p for p, _, _ in unit_plan.values()] + [p for p, _, _ in dummy_plan.values()]
        # unit tiles with their own control names still give the same track classes
        self.tracks = self.channel_order(all_placed)
        self.lo_ctl = self.control_order(all_placed, 1)
        self.hi_ctl = self.control_order(all_placed, 2)
        h1 = max(p.shape["activ"].height() for pl in all_placed for p in pl if p.line == 1)
        h2s = [p.shape["activ"].height() for pl in all_placed for p in pl if p.line == 2]
        h2 = max(h2s) if h2s else 0
        # y levels in a row
        y = TRACK_P // 2
        self.lo_y, self.shield_y, self.shield_of = [], [], {}
        for net in self.lo_ctl:
            self.lo_y.append(y)
            y += CTL_P
            if natural(net)[0] == SHIELDED:
                self.shield_of[net] = y
                self.shield_y.append(y)
                y += CTL_P
        if self.lo_ctl:
            # and one between the channel and line 1, under the units' gates
            self.shield_of[None] = y
            self.shield_y.append(y)
        lo_top = max(self.lo_y + self.shield_y) if self.lo_y else 0
        self.l1_top = lo_top + CTL_MARGIN + h1
        first = self.l1_top + CH_MARGIN
        self.ch_y = [first + k * TRACK_P for k in range(len(self.tracks))]
        self.l2_bot = self.ch_y[-1] + CH_MARGIN
        first = self.l2_bot + h2 + CTL_MARGIN
        self.hi_y = [first + k * CTL_P for k in range(len(self.hi_ctl))]
        self.row_h = (self.hi_y[-1] if self.hi_y else self.l2_bot + h2) + 2 * CTL_MARGIN
        self.h1, self.h2 = h1, h2

        # tiles: a dummy at each end of each row
        dummies = {"A": (self.dummies[0], self.dummies[1]), "B": (self.dummies[2], self.dummies[3])}
        self.row_span = {}
        self.global_pads = []   # (row y, net, x) of every via onto a global track
        self.ctl_start = {}     # (row y, track y) -> leftmost via onto that control track
        self.shield_start = {}  # (row y, shield y) -> leftmost tie via onto that shield
        self.net_labels = []    # (name, x, y) of the units' internal nets
        x_end = 0
        for r, row in enumerate(("A", "B")):
            y0 = r * self.row_h
            x = 0
            left, right = dummies[row]
            items = [("dummy", left)] + [("unit", u) for u in rows[row]] + [("dummy", right)]
            xs = []
            for kind, item in items:
                if kind == "unit":
                    placed, wells, width = unit_plan[item.index]
                    name = f"am_array_unit_{item.main.name}"
                else:
                    placed, wells, width = dummy_plan[item.name]
                    name = f"am_array_dummy_{item.name}"
                cell = d.layout.create_cell(name)
                self.draw_tile(cell, placed, wells, y0, x)
                self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y0)))
                xs.append((x, placed))
                x += width
            self.row_span[row] = (0, x, y0, xs)
            x_end = max(x_end, x)
        self.x_end = x_end
        self.draw_rows()
        self.draw_straps()
        text = d.layout.layer(*TEXT["Metal2"])
        for name, x, y in self.net_labels:
            self.top.shapes(text).insert(db.Text(name, db.Trans(x, y)))

    def draw_tile(self, cell, placed, wells, y0, tx):
        """Devices, their risers and the local bus tracks of one tile (tile frame, row y0)."""
        L = self.drawing.layer
        pads = {}     # bus track index -> [(x0, x1)] of Metal1 via pads
        local = {}    # bus track index -> [x]
        names = {}    # bus track index -> the unit's own name of that local net
        for p in placed:
            if p.line == 1:
                y = self.l1_top - p.shape["activ"].top
            else:
                y = self.l2_bot - p.shape["activ"].bottom
            p.y = y
            cell.insert(db.CellInstArray(p.pcell.cell_index(), db.Trans(p.x, y)))
            a = p.activ
            for piece in self.pieces(p):
                kind, where, net = piece
                control = kind == "gate" and self.is_control(net)
                toward_channel = not control
                if kind == "gate":
                    self.draw_gate(cell, p, where, toward_channel)
                    gx = where
                    edge = self.gate_edge(p, toward_channel)
                    sign = 1 if edge == a.top else -1
                    start = edge + sign * CONT_Y
                    if control:
                        lines = self.lo_ctl if p.line == 1 else self.hi_ctl
                        ys = self.lo_y if p.line == 1 else self.hi_y
                        ty = ys[lines.index(net)]
                        rect(cell, L["Metal1"], gx - RISER_W // 2, start, gx + RISER_W // 2, ty)
                        stack(self.drawing, cell, gx, ty, ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3"])
                        first = self.ctl_start.get((y0, ty), tx + gx)
                        self.ctl_start[(y0, ty)] = min(first, tx + gx)
                        continue
                    x0, x1 = gx - RISER_W // 2, gx + RISER_W // 2
                    cx = gx
                elif kind == "strip":
                    x0, x1 = where
                    cx = (x0 + x1) // 2
                    start = a.top if p.line == 1 else a.bottom
                else:  # tie
                    cx = where
                    x0, x1 = cx - RISER_W // 2, cx + RISER_W // 2
                    start = (a.top + a.bottom) // 2
                    if p.line == 1 and net == "VDDA" and self.shield_y:
                        # down to the park lines' shields
                        rect(cell, L["Metal1"], x0, min(self.shield_y), x1, start)
                        for sy in self.shield_y:
                            stack(self.drawing, cell, cx, sy, ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3"])
                            self.shield_start[(y0, sy)] = min(self.shield_start.get((y0, sy), tx + cx), tx + cx)
                k = self.track_of(p.key(net), p.line)
                ty = self.ch_y[k]
                rect(cell, L["Metal1"], x0, start, x1, ty)
                square(cell, L["Metal1"], cx, ty, M1_PAD)
                pads.setdefault(k, []).append(cx)
                if self.tracks[k] in self.ports:
                    self.global_pads.append((net, cx))
                else:
                    local.setdefault(k, []).append(cx)
                    names[k] = net
        # pads on one track close together: join them on Metal1
        for k, xs in pads.items():
            xs.sort()
            last = None
            for a_, b_ in zip(xs, xs[1:]):
                if b_ - a_ < M1_PAD + 400:
                    rect(cell, L["Metal1"], a_, self.ch_y[k] - M1_PAD // 2, b_, self.ch_y[k] + M1_PAD // 2)
            for x in xs:
                if last is None or x - last >= M1_PAD + 400:
                    square(cell, L["Via1"], x, self.ch_y[k], V)
                    last = x
        for k, xs in local.items():
            rect(cell, L["Metal2"], min(xs) - 300, self.ch_y[k] - TRACK_W // 2,
                 max(xs) + 300, self.ch_y[k] + TRACK_W // 2)
            # the schematic's name of the net, as text in the top cell, so that the
            # extracted netlist keeps it (probes such as xarray.G0)
            self.net_labels.append((names[k], tx + (min(xs) + max(xs)) // 2, y0 + self.ch_y[k]))
        for body, x0, x1 in wells:
            items = [p for p in placed if p.line == 2 and (p.device is not None and p.device.pmos
                                                            and p.device.b == body or p.ports == body)]
            bottom = min(p.activ.bottom for p in items) - WELL
            top = max(p.activ.top for p in items) + WELL
            rect(cell, L["NWell"], x0, bottom, x1, top)

    def gate_edge(self, p, toward_channel):
        a = p.activ
        if p.line == 1:
            return a.top if toward_channel else a.bottom
        return a.bottom if toward_channel else a.top

    def draw_gate(self, cell, p, gx, toward_channel):
        """Poly extension past the fingers, one contact and its Metal1 pad."""
        L = self.drawing.layer
        edge = self.gate_edge(p, toward_channel)
        sign = 1 if edge == p.activ.top else -1
        fingers = p.shape["poly"]
        for finger in fingers:
            rect(cell, L["GatPoly"], p.x + finger.left, edge, p.x + finger.right, edge + sign * POLY_EXT)
        if len(fingers) > 1:
            # fingers joined clear of the diffusion between them (Gat.d, Cnt.f)
            rect(cell, L["GatPoly"], p.x + fingers[0].left, edge + sign * (POLY_EXT - 300),
                 p.x + fingers[-1].right, edge + sign * POLY_EXT)
        cy = edge + sign * CONT_Y
        square(cell, L["Cont"], gx, cy, 160)
        square(cell, L["Metal1"], gx, cy, RISER_W)

    def track_of(self, net, line):
        candidates = [k for k, n in enumerate(self.tracks) if n == net]
        if not candidates:
            raise RuntimeError(f"net {net} has no bus track")
        # VDDA: the shield nearest the line
        return candidates[0] if line == 1 else candidates[-1]

    def draw_rows(self):
        L = self.drawing.layer
        top = self.top
        self.strap_nets = ["VDDA"]
        for n in self.tracks:
            if n in self.ports and n != "VDDA" and n not in self.strap_nets:
                self.strap_nets += [n, "VDDA"]
        if self.strap_nets[-1] != "VDDA":
            self.strap_nets.append("VDDA")
        self.left_x = [-STRAP_GAP - k * TRACK_P for k in range(len(self.strap_nets))]
        # the gate-side lines' straps nearest the rows, each strap only as tall as its own
        # tracks: row A's select tracks then pass under none of them (every crossing put about
        # 0.04 fF from each select line on RUN and RUNB, whose common kick reached the unit gate
        # through the VG switch's channel: vg_swing)
        self.ctl_nets = sorted(self.hi_ctl, key=natural) + sorted(self.lo_ctl, key=natural)
        self.right_x = [self.x_end + STRAP_GAP + k * CTL_P + (STRAP_SPLIT if k >= len(self.hi_ctl) else 0)
                        for k in range(len(self.ctl_nets))]
        left_end = min(self.left_x) - 400
        right_end = max(self.right_x) + 400 if self.right_x else self.x_end
        for row, (x0, x1, y0, xs) in self.row_span.items():
            # global bus tracks and shields
            for k, net in enumerate(self.tracks):
                if net in self.ports:
                    y = y0 + self.ch_y[k]
                    rect(top, L["Metal2"], left_end, y - TRACK_W // 2, x1, y + TRACK_W // 2)
            # VDDA plate and its vias to the shields
            items = [(tx + p.x, y0 + p.y, p) for tx, placed in xs for p in placed]
            l1 = [p.activ.moved(tx, y0) for tx, placed in xs for p in placed if p.line == 1]
            l2 = [p.activ.moved(tx, y0) for tx, placed in xs for p in placed if p.line == 2]
            bottom = min(b.bottom for b in l1) - WELL
            top_y = (max(b.top for b in l2) if l2 else y0 + self.l2_bot) + WELL
            rect(top, L["Metal3"], x0, bottom, x1, top_y)
            for k, net in enumerate(self.tracks):
                if net == "VDDA":
                    y = y0 + self.ch_y[k]
                    for vx in range(x0 + 1000, x1 - 500, 4000):
                        square(top, L["Via2"], vx, y, V)
            # line 1: one n-well and thick oxide over all of it
            box = l1[0]
            for b in l1[1:]:
                box += b
            rect(top, L["NWell"], box.left - WELL, box.bottom - WELL, box.right + WELL, box.top + WELL)
            rect(top, L["ThickGateOx"], box.left - WELL, box.bottom - WELL - 200,
                 box.right + WELL, box.top + WELL + 200)
            if l2:
                box = l2[0]
                for b in l2[1:]:
                    box += b
                rect(top, L["ThickGateOx"], box.left - WELL, box.bottom - 800, box.right + WELL, box.top + 800)
            # control tracks, from their first via to the straps
            dive = self.dive_span(y0)
            for lines, ys in ((self.lo_ctl, self.lo_y), (self.hi_ctl, self.hi_y)):
                for net, y in zip(lines, ys):
                    start = self.ctl_start[(y0, y)] - 400
                    end = self.right_x[self.ctl_nets.index(net)] + 400
                    if dive and lines is self.lo_ctl:
                        self.draw_dive(y0 + y, start, end, dive)
                        continue
                    rect(top, L["Metal4"], start, y0 + y - TRACK_W // 2, end, y0 + y + TRACK_W // 2)
            if dive:
                self.draw_dive_plate(y0, dive)
            # park-line shields, from the first tie to the park line's strap
            for net, sy in self.shield_of.items():
                start = self.shield_start[(y0, sy)] - 400
                end = self.right_x[self.ctl_nets.index(net)] + 400 if net else x1
                rect(top, L["Metal4"], start, y0 + sy - TRACK_W // 2, end, y0 + sy + TRACK_W // 2)

    def dive_span(self, y0):
        """x span over the gate-side straps where this row's lower control tracks run on Metal2
        under a VDDA Metal3 plate, or None: a row whose lower channel lies within those straps'
        height would otherwise cross each of them (about 0.04 fF from every select line onto
        RUN and RUNB, whose common kick reaches the unit gate through the VG switch: vg_swing)."""
        hx = [x for net, x in zip(self.ctl_nets, self.right_x) if net in self.hi_ctl]
        if not hx or not self.lo_y or not self.hi_y:
            return None
        ya = self.row_span["A"][2]
        if y0 + min(self.lo_y) < ya + min(self.hi_y):
            return None
        return (min(hx) - DIVE, max(hx) + DIVE)

    def draw_dive(self, y, start, end, dive):
        L = self.drawing.layer
        top = self.top
        xa, xb = dive
        rect(top, L["Metal4"], start, y - TRACK_W // 2, xa, y + TRACK_W // 2)
        rect(top, L["Metal2"], xa, y - TRACK_W // 2, xb, y + TRACK_W // 2)
        rect(top, L["Metal4"], xb, y - TRACK_W // 2, end, y + TRACK_W // 2)
        for x in (xa, xb):
            stack(self.drawing, top, x, y, ["Metal2", "Via2", "Metal3", "Via3", "Metal4"])

    def draw_dive_plate(self, y0, dive):
        """The VDDA Metal3 plate over the dived tracks, tied to the park-line shields."""
        L = self.drawing.layer
        top = self.top
        xa, xb = dive
        x0, x1 = xa + MX_PAD // 2 + WIDE_SPACE, xb - MX_PAD // 2 - WIDE_SPACE
        rect(top, L["Metal3"], x0, y0 + min(self.lo_y) - CTL_P // 2, x1, y0 + max(self.lo_y) + CTL_P // 2)
        for net, sy in self.shield_of.items():
            if net is None:
                continue
            for vx in range(x0 + 600, x1 - 300, 3000):
                square(top, L["Via3"], vx, y0 + sy, V)

    def draw_straps(self):
        L = self.drawing.layer
        top = self.top
        ya, yb = self.row_span["A"][2], self.row_span["B"][2]
        lo = ya + self.ch_y[0] - 400
        hi = yb + self.ch_y[-1] + 400
        for net, x in zip(self.strap_nets, self.left_x):
            rect(top, L["Metal3"], x - TRACK_W // 2, lo, x + TRACK_W // 2, hi)
            for y0 in (ya, yb):
                for k, n in enumerate(self.tracks):
                    if n == net:
                        square(top, L["Via2"], x, y0 + self.ch_y[k], V)
        labelled = set()
        for net, x in zip(self.strap_nets, self.left_x):
            if net not in labelled:
                label(self.drawing, top, "Metal3", net, x, (lo + hi) // 2, TRACK_W)
                labelled.add(net)
        for net, x in zip(self.ctl_nets, self.right_x):
            if net in self.lo_ctl:
                y = self.lo_y[self.lo_ctl.index(net)]
            else:
                y = self.hi_y[self.hi_ctl.index(net)]
            lo, hi = ya + y - 400, yb + y + 400
            rect(top, L["Metal5"], x - TRACK_W // 2, lo, x + TRACK_W // 2, hi)
            for y0 in (ya, yb):
                square(top, L["Via4"], x, y0 + y, V)
            label(self.drawing, top, "Metal5", net, x, (lo + hi) // 2, TRACK_W)
        missing = [p for p in self.ports if p not in labelled and p not in self.ctl_nets]
        if missing:
            raise RuntimeError(f"ports with no strap: {missing}")

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.drawing.layout.write(path)


def main():
    try:
        array = Array(SPICE)
        array.build()
        array.write(GDS)
    except (am_units.NetlistError, RuntimeError) as error:
        print(f"am_array.py: {error}", file=sys.stderr)
        sys.exit(1)
    top = array.top.dbbox()
    print(f"am_array.py: wrote {GDS}, {top.width():.1f} x {top.height():.1f} um, "
          f"{len(array.units)} units, {len(array.dummies)} dummies")


main()
