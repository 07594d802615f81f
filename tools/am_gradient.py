#!/usr/bin/env python3
"""am_gradient: the array bench with a threshold gradient over the drawn unit positions"""

# Each unit gets delvto = 0.05 mV/um * (x - xc) + 0.05 mV/um * (y - yc), where (x, y) is the
# centre of its unit device in build/gds/am_array.gds and (xc, yc) the mean over the units.
# The units of the extracted netlist are its largest PMOS with the gate off the rail; each
# is matched to its group by the select lines of the switches on its drain, the same way as
# the schematic's units. Within a group the units are electrically the same, so a group's
# drawn positions go to its extracted units in any order.

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import am_units  # noqa: E402
import kit_rules  # noqa: E402

GDS = os.path.join(ROOT, "build", "gds", "am_array.gds")
DECK = os.path.join(ROOT, "benches", "array.sp")
MV_PER_UM = 0.05
NGSPICE_MINUTES = 10
CELL_PREFIX = "am_array_unit_"


class GradientError(Exception):
    pass


def positions(path, units):
    """{unit device name: (x, y) um} of the unit cells drawn in the GDS."""
    if not os.path.isfile(path):
        raise GradientError(f"{path}: no such file (make layout)")
    try:
        layout, top = kit_rules.load(path)
    except kit_rules.RuleError as error:
        raise GradientError(str(error))
    found = {}
    for inst in top.each_inst():
        name = layout.cell(inst.cell_index).name
        if not name.startswith(CELL_PREFIX):
            continue
        cell = layout.cell(inst.cell_index)
        device = max(cell.each_inst(), key=lambda i: i.bbox().area())
        box = device.dbbox().transformed(inst.dcplx_trans)
        found[name[len(CELL_PREFIX):]] = (box.center().x, box.center().y)
    wanted = {u.main.name for u in units}
    if set(found) != wanted:
        raise GradientError(f"{path}: unit cells {sorted(found)} are not the schematic's {sorted(wanted)}")
    return found


def signature(drain, devices, ports):
    """The control ports on the gates of the devices that share a unit's drain."""
    return frozenset(d.g for d in devices if drain in (d.d, d.s) and d.g in ports)


def extracted_units(path, ports):
    """[(instance, signature)] of the units in the extracted am_array."""
    try:
        _, found = am_units.read_array(path)
    except am_units.NetlistError as error:
        raise GradientError(str(error))
    pmos = [d for d in found if d.pmos]
    largest = max(d.w * d.l for d in pmos)
    units = [d for d in pmos if d.w * d.l > 0.99 * largest and d.g not in (d.s, d.b)]
    return [(d.name, signature(d.d, found, ports)) for d in units]


def offsets(schematic, netlist, gds):
    """{extracted instance: delvto V}."""
    ports, found = am_units.read_array(schematic)
    units, _ = am_units.units(ports, found)
    where = positions(gds, units)
    xc = sum(x for x, _ in where.values()) / len(where)
    yc = sum(y for _, y in where.values()) / len(where)
    by_signature = {}
    for unit in units:
        key = signature(unit.main.d, unit.devices, ports)
        x, y = where[unit.main.name]
        shift = MV_PER_UM * 1e-3 * ((x - xc) + (y - yc))
        by_signature.setdefault(key, []).append(shift)
    drawn = extracted_units(netlist, ports)
    if len(drawn) != len(units):
        raise GradientError(f"{netlist}: {len(drawn)} units, the schematic has {len(units)}")
    result = {}
    for name, key in drawn:
        if not by_signature.get(key):
            raise GradientError(f"{netlist}: unit {name} on select lines {sorted(key)} matches no schematic group")
        result[name] = by_signature[key].pop()
    return result


def deck(shifts, header, netlist):
    """benches/array.sp on the given netlist, with the shifts altered in before the first op."""
    with open(DECK) as handle:
        text = handle.read()
    body = [line for line in text.splitlines()[1:] if not line.lower().startswith(".include")]
    alters = [f"alter n.xa.{name.lower()}.nsg13_hv_pmos delvto={value:.6g}" for name, value in sorted(shifts.items())]
    out, placed = ["* gradient: array bench with a threshold gradient", f".include {header}", f".include {netlist}"], False
    for line in body:
        if not placed and line.strip() == "op":
            out += ["* threshold gradient over the drawn positions"] + alters
            placed = True
        out.append(line)
    if not placed:
        raise GradientError(f"{DECK}: no op line")
    return "\n".join(out).replace("{vdd}", os.environ.get("SIGNOFF_VDD", "3.3")) + "\n"


def run(folder, text):
    path = os.path.join(folder, "gradient.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", "gradient.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise GradientError("ngspice ran out of time")
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "gradient.log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted", line, re.I)]
    if done.returncode != 0 or bad:
        raise GradientError(f"ngspice failed: {(bad or [log[-300:]])[0]}")
    values = dict(re.findall(r"^(state_dev_pct|iout_mean_ua) = (\S+)", log, re.M))
    if "state_dev_pct" not in values:
        raise GradientError("ngspice printed no state_dev_pct")
    return {key: float(value) for key, value in values.items()}


def main():
    folder, header, netlist = (os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        print("am_gradient: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        shifts = offsets(os.path.join(ROOT, "cells", "am_array.spice"), netlist, GDS)
        values = run(folder, deck(shifts, header, netlist))
    except (GradientError, am_units.NetlistError, OSError) as error:
        print(f"am_gradient: {error}", file=sys.stderr)
        return 1
    span = max(shifts.values()) - min(shifts.values())
    print(f"state_dev_pct = {values['state_dev_pct']:.6g}")
    print(f"iout_mean_ua = {values['iout_mean_ua']:.6g}")
    print(f"shift_span_mv = {span * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
