"""am_lpark: park and pre-charge driver layout"""

# Run as klayout -zz -r layout/am_lpark.py; the devices come from cells/am_lpark.spice.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from am_draw import NetlistError, PackedRows  # noqa: E402

ROOT = os.path.dirname(HERE)
SPICE = os.path.join(ROOT, "cells", "am_lpark.spice")
GDS = os.environ.get("AM_LPARK_GDS", os.path.join(ROOT, "build", "gds", "am_lpark.gds"))

# Each function has its pull-ups over its pull-downs, in the same order in both rows.
# shifters, the thin-oxide input inverters first, their PMOS in a VDDL n-well
SHIFT_P = ["XKI2", "XRI2", "|", "XKP1", "XKP2", "XRP1", "XRP2"]
SHIFT_N = ["XKI1", "XRI1", "|", "XKN1", "XKN2", "XRN1", "XRN2"]
# NAND gates park, pre-charge, run: the park gate next to the shifters' KY
NAND_P = ["XC1", "XC2", "XC3", "XC4", "XB1", "XB2", "XB3", "XA1", "XA2", "XA3", "XA4"]
NAND_N = ["XC5", "XC6", "XC7", "XC8", "XB5", "XB6", "XB7", "XA5", "XA6", "XA7", "XA8"]
# Place the off feedback right beside the NAND gates: its outputs rise through the long
# pull-ups and set the dead time, so they get the shortest tracks.
FEED_P = ["XF6", "XF8", "XF4", "XF2"]
FEED_N = ["XF5", "XF7", "XF3", "XF1"]
# driver chains park, pre-charge, run, last: their outputs are the strong nets
DRIVE_P = ["XG2", "XG4", "XE2", "XE4", "XE6", "XD2", "XD4", "XD6"]
DRIVE_N = ["XG1", "XG3", "XE1", "XE3", "XE5", "XD1", "XD3", "XD5"]

PMOS = SHIFT_P + NAND_P + FEED_P + DRIVE_P
NMOS = SHIFT_N + NAND_N + FEED_N + DRIVE_N

def main():
    try:
        rows = PackedRows("am_lpark", SPICE)
        rows.place(PMOS, NMOS)
        rows.build()
        rows.finish()
        w, h = rows.write(GDS)
    except (NetlistError, RuntimeError) as error:
        print(f"am_lpark.py: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"am_lpark.py: wrote {GDS}, {w:.1f} x {h:.1f} um ({w * h:.0f} um2)")


main()
