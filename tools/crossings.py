#!/usr/bin/env python3
"""Write the scratch configuration for the crossings and run the benches there."""

import argparse
import os
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCE = "signoff/ankle_mirror.toml"
SCRATCH = "build/crossings/crossings.toml"

# the crossings that the ranges allow beside the corners of the lock; the last one is the
# longest overlap of the drain switches (slow devices and capacitors, hot, low supply)
CROSSINGS = [
    dict(name="x_ss_cold_hv", process="ss", vdd=3.6, temp=-40, res="wcs", cap="wcs", hbt="wcs", vddl=1.08),
    dict(name="x_ff_hot_lv", process="ff", vdd=2.4, temp=125, res="bcs", cap="bcs", hbt="bcs", vddl=1.32),
    dict(name="x_ff_cold_wcs", process="ff", vdd=3.3, temp=-40, res="wcs", cap="wcs", hbt="wcs", vddl=1.2),
    dict(name="x_ss_hot_bcs", process="ss", vdd=3.3, temp=125, res="bcs", cap="bcs", hbt="bcs", vddl=1.2),
    dict(name="x_ss_hot_lv", process="ss", vdd=2.4, temp=125, res="wcs", cap="wcs", hbt="wcs", vddl=1.08),
]

# whole circuit, then each block's shortest bench
BENCHES = ["func", "ref", "refloop", "railloop", "pdclamp", "lsel", "lpark", "path", "dumphold"]

# benches that probe a unit's operating point by device name, which the extracted array renumbers
SCHEMATIC = {"path"}


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    text = str(item).replace("\\", "\\\\").replace('"', '\\"')
    return f'"{text}"'


def table(header, entries):
    lines = [header]
    lines += [f"{key} = {value(entry)}" for key, entry in entries.items()]
    return "\n".join(lines) + "\n"


def project_tables(config, title, no_liberty, cells=None):
    """A scratch configuration's head and the project's library, spice, cells and benches."""
    parts = [f"# {title}, never committed.\n",
             'kind = "models"\nkit = "ihp-sg13g2"\n',
             table("[models]", {"no_liberty": no_liberty})]
    for section in ("library", "spice"):
        if section in config:
            parts.append(table(f"[{section}]", config[section]))
    for cell in config.get("cell", []) if cells is None else cells:
        parts.append(table("[[cell]]", cell))
    for bench in config.get("bench", []):
        parts.append(table("[[bench]]", bench))
    return parts


def scratch():
    """The project's configuration without its locked include, with the crossings as corners."""
    with open(os.path.join(ROOT, SOURCE), "rb") as handle:
        config = tomllib.load(handle)
    parts = project_tables(config, "Scratch configuration for the crossings; written by tools/crossings.py",
                           "crossings: block benches and the whole circuit only")
    for corner in CROSSINGS:
        entries = {key: entry for key, entry in corner.items() if key != "vddl"}
        entries["params"] = {"vddl": corner["vddl"]}
        parts.append(table("[[corner]]", entries))
    return "\n".join(parts)


def run_all(label, commands):
    """Each signoff command in turn, from the project's root; 1 if any failed."""
    failed = 0
    for command in commands:
        print(f"{label}: " + " ".join(command), flush=True)
        failed += subprocess.run(command, cwd=ROOT).returncode != 0
    print(f"{label}: {len(commands) - failed} benches ran, {failed} failed")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("-j", "--jobs", default="4")
    parser.add_argument("--write-only", action="store_true")
    args = parser.parse_args(argv)
    path = os.path.join(ROOT, SCRATCH)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(scratch())
    print(f"crossings: wrote {SCRATCH}", flush=True)
    if args.write_only:
        return 0
    corners = ",".join(corner["name"] for corner in CROSSINGS)
    commands = [["signoff", "sim", SCRATCH, bench, "--corner", corners, "-j", args.jobs,
                 "--out", f"build/crossings/{bench}"] + (["--schematic"] if bench in SCHEMATIC else [])
                for bench in args.benches]
    return run_all("crossings", commands)


if __name__ == "__main__":
    sys.exit(main())
