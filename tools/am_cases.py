#!/usr/bin/env python3
"""am_cases: the start-up and aging benches, each a set of whole-circuit transients."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

import am_measure
from am_measure import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import am_units  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
DEVICES = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
NGSPICE_MINUTES = 30
WORKERS = 4

# threshold magnitudes at 27 C that define overdrive in the aging case (kit process specification)
VTH0 = {"sg13_hv_pmos": 0.70, "sg13_hv_nmos": 0.69, "sg13_lv_pmos": 0.47, "sg13_lv_nmos": 0.50}

# current-carrying devices besides the array's units: master and replica, cascodes and their
# bias, reference core and sinks; the units are found by size (array_units), since the
# extracted array renumbers its devices
CARRYING = (r"\.xmaster\.x(mm|mp)\d+$", r"\.xmaster\.x(cm|cp|b\d)$",
            r"\.xfiltcas\.xc[0-3]$", r"\.xref\.x(p|m|s|n)\w*$")
ARRAY = ".xarray."

# The sequencer's XSPICE bridges make ngspice lower trtol from 7 to 1 for the whole circuit; the
# aging figures are ratios of rotation means, which xtrtol's default 7 moves by about 1% of their
# value for a quarter less CPU. The start cases keep trtol 1: at 7, pd_release and ramp_1us stopped
# at tt ('timestep too small' on PD; doc/failures.md, "CI time: cut to 150 CPU-minutes")
XTRTOL = "set xtrtol=7"

AGING_MV = 30.0
# mean window of the frozen runs: the outputs still rise 0.1% a microsecond in common mode
# after the units join at 2.5 us, but their ratios to the four-output mean hold within 1e-5
# from 3 us on (base_frozen, tt)
FROZEN_WINDOW = (3.0e-6, 3.5e-6)


# ---- netlists ----------------------------------------------------------------------

def read(path):
    with open(path) as handle:
        return handle.read()


def read_subckts(text):
    """Subcircuits of a SPICE text: name -> (ports, [(instance, nodes, model)])."""
    subckts, current = {}, None
    for line in am_units.spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = ([port.lower() for port in words[2:] if "=" not in port], [])
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            if not positional:
                raise MeasureError(f"instance without a model: {line}")
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            subckts[current][1].append((head, positional[:-1], positional[-1], values))
    return subckts


def size(values, name):
    """Gate area in um2 of a transistor's w and l."""
    try:
        return microns(values["w"]) * microns(values["l"])
    except (KeyError, ValueError):
        raise MeasureError(f"{name}: no w or l")


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def devices(subckts, top, connections, path):
    """Every transistor under an instance of top: (path, model, {d, g, s, b: net}, area um2)."""
    ports, instances = subckts[top]
    if len(ports) != len(connections):
        raise MeasureError(f"{path}: {len(connections)} nodes for the {len(ports)} ports of {top}")
    nets = dict(zip(ports, connections))

    def net(node):
        if node in nets:
            return nets[node]
        return "0" if node in ("0", "gnd") else f"{path}.{node}"

    found = []
    for name, nodes, model, values in instances:
        if model in subckts:
            found += devices(subckts, model, [net(node) for node in nodes], f"{path}.{name}")
        elif model in DEVICES:
            if len(nodes) != 4:
                raise MeasureError(f"{path}.{name}: a transistor needs four nodes")
            found.append((f"{path}.{name}", model, dict(zip("dgsb", map(net, nodes))),
                          size(values, f"{path}.{name}")))
    return found


def array_units(found):
    """The array's units, drawn or not: its largest PMOS, less the dummies (gate on the rail)."""
    inside = [entry for entry in found if ARRAY in entry[0] and "pmos" in entry[1]]
    if not inside:
        raise MeasureError("no transistor in the array")
    largest = max(area for _, _, _, area in inside)
    units = {path for path, _, nodes, area in inside
             if area > 0.99 * largest and nodes["g"] not in (nodes["s"], nodes["b"])}
    if not units:
        raise MeasureError("no unit in the array")
    return units


def top_devices(netlist_paths):
    text = "\n".join(read(path) for path in netlist_paths)
    subckts = read_subckts(text)
    if "ankle_mirror" not in subckts:
        raise MeasureError("no subcircuit ankle_mirror in the netlists")
    ports = subckts["ankle_mirror"][0]
    bench = {"vdda": "vdda", "vddl": "vddl", "vss": "0"}
    connections = [bench.get(port, port) for port in ports]
    return devices(subckts, "ankle_mirror", connections, "xtop")


# ---- decks and runs -----------------------------------------------------------------

def deck(title, body, control):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    sequencer = read(os.path.join(ROOT, "benches", "sequencer.inc")).replace("$ROOT", ROOT)
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/ankle_mirror.spice",
        sequencer,
        read(os.path.join(ROOT, "benches", "top.inc")),
        body,
        ".control",
        "set num_threads=1",
        control,
        "echo am_cases: finished",
        ".endc",
        ".end",
        "",
    ])


FAILED_RUN = r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"


def run(folder, name, text, tool="am_cases", failed=FAILED_RUN):
    """Run one deck in its own folder; any error, a non-zero exit or a missing end mark
    ('TOOL: finished') fails. failed: the log lines that fail the run."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"{tool}: running {name}", file=sys.stderr, flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran out of time")
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines() if re.search(failed, line, re.I)]
    if done.returncode != 0 or bad or f"{tool}: finished" not in log:
        raise MeasureError(f"{name}: ngspice failed ({done.returncode}): {' | '.join(bad[:3])}")
    return log


def params(**values):
    return ".param " + " ".join(f"{name}={value}" for name, value in values.items())


RUNNING = dict(t_rst="0.2u", pd_a=0, pd_b=0, t_pd=1, pd_c=0, t_pd2=2, hold_a=0, hold_b=0, t_hold=1, en0_a=1, en0_b=1, t_en0=1)
SUPPLIES = "vdda VDDA 0 {vdd}\nvddl VDDL 0 {vddl}"


# ---- start-up ------------------------------------------------------------------------

# name: (supplies, parameters, bench lines, event time, clock pulses) in seconds; the outputs are
# measured 50 us after the event. HOLD is high throughout, so the clock only has to run until the
# units have joined after the event; it then stops and quiet stretches take long steps.
VDDA_1US = "vdda VDDA 0 PWL(0 0 1u 0 2u {vdd})"
HELD = dict(RUNNING, hold_a=1)
# rails from 0 V: the operating point is all zero, Newton needs no mid-rail start
RAMPED = dict(HELD, nodeset_level=0)
# forced collapse: a bench NMOS (2u/1u, gate through 10 kohm) pulls the core's NMOS gate N1 to
# VSS for 3 us with the rail up, then lets go
COLLAPSE = """vcol colg 0 PWL(0 0 5u 0 5.02u {vdd} 8u {vdd} 8.02u 0)
rcol colg colgi 10k
xcol xtop.xref.xcore.n1 colgi 0 0 sg13_hv_nmos w=2u l=1u ng=1"""
START_CASES = {
    # PD is entered at 4 us, after the groups have joined (2.5 us), and released at 15 us
    "pd_release": (SUPPLIES, dict(HELD, pd_b=1, t_pd="4u", pd_c=0, t_pd2="15u"), "", 15e-6, 21),
    "ramp_1us": (VDDA_1US + "\nvddl VDDL 0 {vddl}", RAMPED, "", 2e-6, 6),
    # reltol 1e-4: at 1e-3 and 5e-4 the slow corner stopped at 32 and 35 us ('timestep too small'
    # on PD, then SEL0, with VDDA near 0.8 V) once the select rail's loop took 7.4 pF; 1e-4 runs it
    "ramp_100us": ("vdda VDDA 0 PWL(0 0 1u 0 101u {vdd})\nvddl VDDL 0 {vddl}", RAMPED, ".option reltol=1e-4",
                   101e-6, 6),
    # reltol 1e-4: at 5e-4 the fast corner stopped at 24.1 us ('timestep too small' on SEL0, as
    # the groups join) once C_VC, C_S and the dummy cascode changed; 1e-4 runs it
    "vddl_late": (VDDA_1US + "\nvddl VDDL 0 PWL(0 0 20u 0 21u {vddl})", dict(RAMPED, t_rst="22u"),
                  ".option reltol=1e-4", 21e-6, 26),
    # brown-out while running: VDDA to 0.5 V from 5 to 10 us, 0.5 us edges
    "brownout": ("vdda VDDA 0 PWL(0 {vdd} 5u {vdd} 5.5u 0.5 10u 0.5 10.5u {vdd})\nvddl VDDL 0 {vddl}",
                 HELD, "", 10.5e-6, 6),
    "collapse": (SUPPLIES, HELD, COLLAPSE, 8e-6, 6),
}
MEASURE_AFTER = 50e-6
MEASURE_WINDOW = 1e-6
SETTLE_BAND = 0.01
# print step, and so the largest step: the quiet stretches after each event set the cost. 100 ns
# runs every case at tt, slow and fast since the re-arm pull-up is one device (with the stack it
# stopped the ramp cases); iout_min moved under 0.01%, and t_settle is resolved to 0.1 us
START_STEP = "100n"


def settle_time(time, currents, release, final):
    """Time after release until every output stays within 1% of its final value."""
    settled = release
    for current, target in zip(currents, final):
        outside = np.nonzero((np.abs(current / target - 1) > SETTLE_BAND) & (time >= release))[0]
        if len(outside):
            last = outside[-1]
            settled = max(settled, float(time[min(last + 1, len(time) - 1)]))
    return settled - release


def start_case(folder, name):
    supplies, values, lines, release, pulses = START_CASES[name]
    measure = release + MEASURE_AFTER
    stop = measure + MEASURE_WINDOW
    control = "\n".join([
        f"tran {START_STEP} {stop:.6g}",
        "let iout0 = vout0#branch",
        "let iout1 = vout1#branch",
        "let iout2 = vout2#branch",
        "let iout3 = vout3#branch",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt iout0 iout1 iout2 iout3",
    ])
    body = "\n".join(["* supplies", supplies, "", "* HOLD keeps the rotation still", params(**values, clk_pulses=pulses),
                      lines])
    run(folder, name, deck(f"start: {name}", body, control))
    os.replace(os.path.join(folder, "wave.txt"), os.path.join(folder, f"{name}.txt"))
    waves = am_measure.load(os.path.join(folder, f"{name}.txt"))
    time = waves["time"]
    final = [am_measure.window_mean(time, am_measure.wave(waves, f"iout{j}"), measure, stop) for j in range(4)]
    if min(final) <= 0:
        return min(final), float("inf")
    return min(final), settle_time(time, [waves[f"iout{j}"] for j in range(4)], release, final)


def start(folder):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {name: pool.submit(start_case, os.path.join(folder, name), name) for name in START_CASES}
        results = {name: future.result() for name, future in futures.items()}
    for name, (current, _) in results.items():
        print(f"iout_min_{name}_ua = {current * 1e6:.6g}")
    print(f"iout_min_ua = {min(current for current, _ in results.values()) * 1e6:.6g}")
    print(f"t_settle_us = {results['pd_release'][1] * 1e6:.6g}")


def workers():
    """Parallel ngspice runs: AM_CASES_WORKERS, else WORKERS."""
    value = os.environ.get("AM_CASES_WORKERS", str(WORKERS))
    if not value.isdigit() or int(value) < 1:
        raise MeasureError(f"AM_CASES_WORKERS must be a positive whole number, not {value!r}")
    return int(value)


# ---- aging -------------------------------------------------------------------------

def stress(waves, found, start, stop):
    """Mean on-state overdrive of every transistor over a window: mean of max(0, |V_GS| - |V_th0|)."""
    time = am_measure.wave(waves, "time")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("the stress window holds no waveform")
    t = time[inside]

    def volts(net):
        return np.zeros_like(t) if net == "0" else am_measure.wave(waves, net)[inside]

    result = {}
    for path, model, nodes, _ in found:
        gate, one, other = volts(nodes["g"]), volts(nodes["s"]), volts(nodes["d"])
        if "pmos" in model:
            drive = np.maximum(one, other) - gate
        else:
            drive = gate - np.minimum(one, other)
        overdrive = np.maximum(0.0, drive - VTH0[model])
        result[path] = float(np.sum((overdrive[1:] + overdrive[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))
    return result


def scale(duty, among):
    """The instance with the largest stress among some, and the shift per volt that gives it 30 mV."""
    chosen = [path for path in duty if among(path)]
    if not chosen:
        raise MeasureError("no instance to set the aging scale")
    worst = max(chosen, key=lambda path: duty[path])
    if duty[worst] <= 0:
        raise MeasureError(f"{worst} carries no stress")
    return worst, AGING_MV * 1e-3 / duty[worst]


def carrying(path):
    return any(re.search(pattern, path) for pattern in CARRYING)


def alters(found, duty, per_volt):
    # raise every threshold magnitude; for both kinds a positive delvto weakens the device
    lines = []
    for path, model, *_ in found:
        shift = duty[path] * per_volt
        if shift > 0:
            lines.append(f"alter n.{path}.n{model} delvto={shift:.6g}")
    return "\n".join(lines)


def ratios(means):
    average = means.mean(axis=0)
    return average / average.mean()


def drift_pct(before, after):
    return float(np.max(np.abs(after - before)) * 100)


def nets_to_save(found):
    """The nets that stress reads: drain, gate and source of every transistor (no bulk)."""
    return sorted({nodes[pin] for _, _, nodes, _ in found for pin in "dgs" if nodes[pin] != "0"})


def aging_run(folder, name, values, stop, saves=(), alter_lines="", start=None):
    lets = "\n".join(f"let iout{j} = vout{j}#branch" for j in range(4))
    vectors = ["clk", "vdda", "iout0", "iout1", "iout2", "iout3", *saves]
    control = "\n".join([
        alter_lines,
        XTRTOL,
        f"tran 20n {stop:.6g}" + (f" {start:.6g}" if start else ""),
        lets,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt " + " ".join(vectors),
    ])
    body = "\n".join(["* supplies", SUPPLIES, "", params(**values)])
    if saves:
        body += "\n.save " + " ".join(f"v({net})" for net in saves)
    run(folder, name, deck(f"aging: {name}", body, control))
    os.replace(os.path.join(folder, "wave.txt"), os.path.join(folder, f"{name}.txt"))
    return am_measure.load(os.path.join(folder, f"{name}.txt"))


def frozen_means(waves, start, stop):
    time = waves["time"]
    return np.array([[am_measure.window_mean(time, am_measure.wave(waves, f"iout{j}"), start, stop)
                      for j in range(4)]])


def aging(folder):
    found = top_devices([os.environ["SIGNOFF_NETLIST"], os.path.join(ROOT, "cells", "ankle_mirror.spice")])
    print(f"am_cases: {len(found)} transistors", file=sys.stderr)
    saves = nets_to_save(found)
    disabled = dict(RUNNING, en0_a=0, en0_b=0)
    frozen = dict(RUNNING, hold_a=1)
    # stress and re-measured rotations from 4.5 us, as func: at slow the outputs still settle
    # by 0.09% from 3.5 to 4.5 us, and a stress rotation from the join at 2.5 us moved
    # drift_analog at slow by -0.007 points, across its limit
    rotate_after, rotate_stop = 4.4e-6, 8.6e-6
    stress_after, stress_stop = rotate_after, rotate_stop
    # frozen runs: one window, FROZEN_WINDOW
    frozen_window = FROZEN_WINDOW
    frozen_stop = FROZEN_WINDOW[1] + 0.1e-6

    # stress with output 0 disabled, rotating and frozen; the unaged references beside them
    first = {
        "stress_rotating": (disabled, stress_stop, dict(saves=saves, start=stress_after)),
        "stress_frozen": (dict(disabled, hold_a=1), frozen_stop, dict(saves=saves, start=frozen_window[0] - 0.1e-6)),
        "base_rotating": (RUNNING, rotate_stop, dict(start=rotate_after)),
        "base_frozen": (frozen, frozen_stop, {}),
    }
    waves = parallel(folder, first)
    edges = am_measure.clock_edges(waves["stress_rotating"], stress_after)[:5]
    if len(edges) < 5:
        raise MeasureError("stress run shorter than one rotation")
    duty = {"rotating": stress(waves["stress_rotating"], found, edges[0], edges[-1]),
            "frozen": stress(waves["stress_frozen"], found, *frozen_window)}
    base = ratios(am_measure.rotation(waves["base_rotating"], rotate_after)[1])
    base_frozen = ratios(frozen_means(waves["base_frozen"], *frozen_window))

    # shift every threshold by its stress, on two scales, and re-measure with all outputs enabled
    scales, second = {}, {}
    units = array_units(found)
    print(f"am_cases: {len(units)} array units", file=sys.stderr)
    for label, among in (("", lambda path: True), ("_analog", lambda path: path in units or carrying(path))):
        for case in ("rotating", "frozen"):
            worst, per_volt = scale(duty[case], among)
            scales[label, case] = (worst, per_volt)
            lines = alters(found, duty[case], per_volt)
            if case == "rotating":
                second[f"aged{label}_rotating"] = (RUNNING, rotate_stop, dict(alter_lines=lines, start=rotate_after))
            else:
                second[f"aged{label}_frozen"] = (frozen, frozen_stop, dict(alter_lines=lines))
    waves = parallel(folder, second)
    for label in ("", "_analog"):
        for case in ("rotating", "frozen"):
            aged = waves[f"aged{label}_{case}"]
            if case == "rotating":
                drift = drift_pct(base, ratios(am_measure.rotation(aged, rotate_after)[1]))
                prefix = "drift"
            else:
                drift = drift_pct(base_frozen, ratios(frozen_means(aged, *frozen_window)))
                prefix = "frozen_drift"
            worst, per_volt = scales[label, case]
            print(f"{prefix}{label}_pct = {drift:.6g}")
            print(f"{prefix}{label}_mv_per_v = {per_volt * 1e3:.6g}")
            print(f"scale{label} {case}: 30 mV on {worst} (stress {duty[case][worst]:.4g} V)")


def parallel(folder, runs):
    """Run several aging decks at once (workers()), each in its own folder, one ngspice thread each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {name: pool.submit(aging_run, os.path.join(folder, name), name, values, stop, **options)
                   for name, (values, stop, options) in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["start", "aging"])
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("am_cases: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        start(folder) if args.bench == "start" else aging(folder)
    except (MeasureError, OSError, KeyError) as error:
        print(f"am_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
