"""figures: the routed sequencer's figures from the flow's reports and the STA log."""
import os
import re
import sys
import xml.etree.ElementTree as ET

STAGE = os.path.join("ihp-sg13g2", "am_seq", "base")


class FlowError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path, errors="replace") as f:
        return f.read()


def sta_figures(text):
    """Worst setup and hold slack over the slow and fast corners, and the counts of antenna,
    slew, capacitance and fanout violations, from flow/sta.tcl's log."""
    if not re.search(r"^sta: end\s*$", text, re.M):
        raise FlowError("sta log has no end mark")
    slack = {}
    for corner in ("slow", "fast"):
        for kind in ("setup", "hold"):
            m = re.findall(rf"^sta {corner} {kind}_ns = (-?\d+(?:\.\d+)?)\s*$", text, re.M)
            if len(m) != 1:
                raise FlowError(f"sta log: {len(m)} values for {corner} {kind}")
            slack[corner, kind] = float(m[0])
    counts = {}
    for name in ("antennas", "max_slew", "max_cap", "max_fanout"):
        m = re.findall(rf"^sta {name} = (\d+)\s*$", text, re.M)
        if len(m) != 1:
            raise FlowError(f"sta log: {len(m)} values for {name}")
        counts[name] = int(m[0])
    setup = min(slack["slow", "setup"], slack["fast", "setup"])
    hold = min(slack["slow", "hold"], slack["fast", "hold"])
    return setup, hold, counts, slack


def route_drc(text):
    """Violations left by the detailed router (its report lists one 'violation type' each)."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def route_log(text):
    """The detailed router's last count of violations, from its log."""
    m = re.findall(r"Number of violations = (\d+)", text)
    if not m:
        raise FlowError("route log has no violation count")
    return int(m[-1])


def is_chip_density(description):
    """A rule on a whole chip's density or an 800 um window's coverage (met by fill at the top)."""
    return bool(re.search(r"global .*density|chip area", description, re.I))


def klayout_drc(text):
    """Items of the kit's KLayout deck: (block-level count, chip-density count)."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise FlowError(f"KLayout report unreadable: {e}")
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise FlowError("KLayout report has no categories or items")
    desc = {c.findtext("name"): c.findtext("description") or "" for c in cats.iter("category")}
    block = chip = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in desc:
            raise FlowError(f"KLayout item of unknown rule {name!r}")
        if is_chip_density(desc[name]):
            chip += 1
        else:
            block += 1
    return block, chip


def cells(text):
    """Standard cells without fillers, and their area in um2, from the final report."""
    m = re.search(r"Cell type report:.*?\n(.*?)\n\s*Total\s+(\d+)\s+([\d.]+)", text, re.S)
    if not m:
        raise FlowError("final report has no cell type report")
    fill = re.search(r"^\s*Fill cell\s+(\d+)\s+([\d.]+)", m.group(1), re.M)
    n, area = int(m.group(2)), float(m.group(3))
    if fill:
        n -= int(fill.group(1))
        area -= float(fill.group(2))
    return n, area


def main(work):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    setup, hold, counts, slack = sta_figures(read(os.path.join(work, "sta.log")))
    # the router's report and its log's last count, whichever is larger
    drt = max(route_drc(read(os.path.join(reports, "5_route_drc.rpt"))),
              route_log(read(os.path.join(logs, "5_2_route.log"))))
    block, chip = klayout_drc(read(os.path.join(reports, "6_drc.lyrdb")))
    n, area = cells(read(os.path.join(logs, "6_report.log")))
    violations = drt + block + sum(counts.values())
    print(f"route_drc = {drt}")
    print(f"klayout_drc = {block}")
    for name, value in counts.items():
        print(f"{name} = {value}")
    # the whole chip's density rules are met by the chip's fill, not by a 60 um block
    print(f"chip_density_rules = {chip}")
    print(f"cells = {n}")
    print(f"cell_area_um2 = {area:.1f}")
    for (corner, kind), value in slack.items():
        print(f"{kind}_slack_{corner}_ns = {value:.4f}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py RUN_FOLDER")
    try:
        main(sys.argv[1])
    except FlowError as e:
        sys.exit(f"error: {e}")
