"""am_lsel: the select level shifter drawn from the kit's PCells
(klayout -zz -r layout/am_lsel.py), driven by cells/am_lsel.spice"""

# Two rows (layout/am_draw.py, Rows), with two changes: nets whose vias lie apart in x share
# a channel track, and a net in both channels joins them by a Metal3 strap over its own
# devices. With a track a net and every strap on the left (Rows as it is) the block was
# 93 x 43 um and each driver gate and W carried 38 to 68 fF of wiring: the overlap at slow
# read 22.3 ns, against 9.9 ns on the schematic (11.4 ns as drawn here).
#
# Order: the front end (input inverter, latch, buffer, the starved node W and its sharpener)
# on the left; then the two line drivers as mirror images about the timing pair (the W2
# inverter and the WT pass gate), so that YB and YT see alike wiring and W2 and WT reach
# both drivers by equal lengths. From the outside in: each follower's gate driver in its own
# GH well (PMOS row) or each line's keeper, follower and pull-down (NMOS row); then the gate
# drivers of keeper, follower and pull-down. The input inverter's PMOS has its VDDL well at
# the left end.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import am_draw  # noqa: E402
from am_draw import CH_GAP, CH_MARGIN, TRACK_P, TRACK_W, V, label, rect, square  # noqa: E402

ROOT = os.path.dirname(HERE)
SPICE = os.path.join(ROOT, "cells", "am_lsel.spice")
GDS = os.environ.get("AM_LSEL_GDS", os.path.join(ROOT, "build", "gds", "am_lsel.gds"))

PMOS = ["XMI2", "|",
        "XMPD", "XMP1", "XMP2", "XM4", "XM6", "XM7", "XM9", "|",
        "XPG2", "|",
        "XPK2", "XPB", "XM11", "XM13", "XPB2", "XPK", "|",
        "XPT"]
NMOS = ["XMI1", "XMF", "XMN2", "XMN1", "XM3", "XM5", "XCW", "XM8", "|",
        "XKPB", "XPUB", "XPDB", "XNK2", "XNG2", "XNB",
        "XM10", "XM12",
        "XNB2", "XNT", "XNK", "XPDT", "XPUT", "XKPT"]

# YB's devices and their YT images; each YT-side net and the YB-side net it mirrors
IMAGES = [("XKPB", "XKPT"), ("XPUB", "XPUT"), ("XPDB", "XPDT"), ("XNK2", "XNK"), ("XNG2", "XNT"),
          ("XNB", "XNB2"), ("XPG2", "XPT"), ("XPK2", "XPK"), ("XPB", "XPB2")]
MIRROR = {"YT": "YB", "KT": "KB", "GT": "GB", "NT": "NB", "WT": "W2"}
END = 300            # a track past its last via
TRACK_SPACE = 500    # between two tracks' ends on one line (Metal2 0.21 um)


class SharedRows(am_draw.Rows):
    """Rows whose channel tracks are shared by nets that do not meet in x, with a Metal3 strap
    over each net's own devices; set axis (the mirror axis) before build. Pieces that the
    script draws itself (Rows.reach) are not provided for."""

    def spans(self):
        """Each net's via positions in each channel, and a strap x for each net in both."""
        xs = {row: {} for row in ("N", "P")}
        for row in ("N", "P"):
            for item in self.items[row]:
                for _, x, net in self.terminals(item):
                    xs[row].setdefault(net, []).append(x)
        taken = [x for row in xs.values() for v in row.values() for x in v]
        straps = {}

        def free(x):
            return (all(abs(x - u) >= TRACK_P for u in straps.values())
                    and all(abs(x - t) >= V for t in taken))

        # place the mirrored pairs first, each YT strap at the mirror image of its YB strap
        both = [n for n in xs["N"] if n in xs["P"]]
        both = [n for n in both if not (n in MIRROR and MIRROR[n] in both)]
        for net in sorted(both, key=lambda n: n not in MIRROR.values()):
            lo = max(min(xs["N"][net]), min(xs["P"][net]))
            hi = min(max(xs["N"][net]), max(xs["P"][net]))
            want = (lo + hi) // 2
            partner = [k for k, v in MIRROR.items() if v == net]
            for k in range(400):
                x = want + (k + 1) // 2 * (TRACK_P // 2) * (1 if k % 2 else -1)
                image = 2 * self.axis - x
                if free(x) and (not partner or (free(image) and abs(image - x) >= TRACK_P)):
                    break
            else:
                raise am_draw.NetlistError(f"{net}: no strap position near {want}")
            straps[net] = x
            if partner:
                straps[partner[0]] = image
        return xs, straps

    @staticmethod
    def pack(spans):
        """Line index of each net, first fit from the left; a mirrored pair shares a line
        where its two spans do not meet, so that the two lines' risers are alike."""
        units = []
        for net, span in spans.items():
            if net in MIRROR and MIRROR[net] in spans:
                continue
            image = [k for k, v in MIRROR.items() if v == net and k in spans]
            members = [(net, span)] + [(k, spans[k]) for k in image]
            if image and not (span[1] + TRACK_SPACE <= spans[image[0]][0]):
                units += [[m] for m in members]
            else:
                units.append(members)
        lines, line = [], {}
        for unit in sorted(units, key=lambda u: min(s[0] for _, s in u)):
            for k, taken in enumerate(lines + [[]]):
                if all(s[1] + TRACK_SPACE <= t[0] or t[1] + TRACK_SPACE <= s[0]
                       for _, s in unit for t in taken):
                    break
            if k == len(lines):
                lines.append([])
            for net, s in unit:
                lines[k].append(s)
                line[net] = k
        return line, len(lines)

    def build(self):
        xs, self.strap_x = self.spans()
        self.extent = {}
        self.track_y = {"N": {}, "P": {}}
        # stack channel N's lines from the NMOS row up, then channel P's
        y = CH_MARGIN
        for row in ("N", "P"):
            spans = {}
            for net, v in xs[row].items():
                v = v + ([self.strap_x[net]] if net in self.strap_x else [])
                spans[net] = (min(v) - END, max(v) + END)
            line, count = self.pack(spans)
            self.extent[row] = spans
            self.track_y[row] = {net: y + k * TRACK_P for net, k in line.items()}
            y += count * TRACK_P + CH_GAP - TRACK_P
        # place the devices and their risers
        self.y_n = 0
        self.y_p = y - CH_GAP + CH_MARGIN
        self.draw_rows()

    def finish(self):
        """Tracks, straps and port labels."""
        d, L = self.drawing, self.drawing.layer
        # draw each track with its strap's via, or a port's label at its left end
        for row in ("N", "P"):
            for net, ty in self.track_y[row].items():
                x0, x1 = self.extent[row][net]
                rect(self.top, L["Metal2"], x0, ty - TRACK_W // 2, x1, ty + TRACK_W // 2)
                if net in self.strap_x:
                    square(self.top, L["Via2"], self.strap_x[net], ty, V)
                elif net in self.ports:
                    label(d, self.top, "Metal2", net, x0 + 150, ty)
        # join each net's two tracks
        for net, x in self.strap_x.items():
            lo, hi = self.track_y["N"][net] - END, self.track_y["P"][net] + END
            rect(self.top, L["Metal3"], x - TRACK_W // 2, lo, x + TRACK_W // 2, hi)
            if net in self.ports:
                label(d, self.top, "Metal3", net, x, (lo + hi) // 2)
        unlabelled = [p for p in self.ports
                      if p not in self.strap_x and not any(p in self.track_y[r] for r in ("N", "P"))]
        if unlabelled:
            raise am_draw.NetlistError(f"{self.name}: ports on no track: {unlabelled}")


def align(rows):
    """Shift the NMOS row so that both rows have one mirror axis, midway between the
    pull-down gate drivers of YB and YT, and check that every YT device is YB's image."""
    def centres(row):
        return {i.element.name: i.activ.center().x for i in rows.items[row] if i.element is not None}
    p, n = centres("P"), centres("N")
    rows.axis = (p["XPB"] + p["XPB2"]) // 2
    shift = rows.axis - (n["XNB"] + n["XNB2"]) // 2
    for item in rows.items["N"]:
        item.x += shift
    # check the images: a tie that the row put on one side only would break them
    x = dict(p, **{name: c + shift for name, c in n.items()})
    off = [f"{yb}/{yt}" for yb, yt in IMAGES if abs(x[yb] + x[yt] - 2 * rows.axis) > 10]
    if off:
        raise am_draw.NetlistError(f"not mirrored about the axis: {', '.join(off)}")


def main():
    try:
        rows = SharedRows("am_lsel", SPICE)
        rows.place(PMOS, NMOS)
        align(rows)
        rows.build()
        rows.finish()
        w, h = rows.write(GDS)
    except (am_draw.NetlistError, RuntimeError) as error:
        print(f"am_lsel.py: {error}", file=sys.stderr)
        sys.exit(1)
    tracks = {row: len(set(rows.track_y[row].values())) for row in ("N", "P")}
    print(f"am_lsel.py: wrote {GDS}, {w:.1f} x {h:.1f} um, {w * h:.0f} um2 "
          f"({tracks['N']} and {tracks['P']} tracks)")


main()
