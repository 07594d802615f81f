#!/usr/bin/env python3
"""plots: the datasheet's curves, drawn from the benches' own outputs."""

import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import am_cases  # noqa: E402
import am_measure  # noqa: E402
from am_measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CORNER_LABELS = {"tt": "tt, 3.3 V, 27 C", "slow": "ss, 2.4 V, -40 C", "fast": "ff, 3.6 V, 125 C"}
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
VIEW = "drawn blocks extracted, the rest schematic"
WIDTH, HEIGHT, DPI = 8.0, 5.0, 100
LARGEST_PNG = 150_000

# limits of the rows drawn, as the specification gives them
STATE_MATCH_PCT = 2.0
ROTATION_MATCH_PCT = 0.2
AGING_DRIFT_PCT = 0.3
OUT_MIN_UA, OUT_MAX_UA = 2.0, 12.0

# handover window around a clock edge, and the longer one that shows the output filter's response
BEFORE_EDGE, AFTER_EDGE = 10e-9, 40e-9
LONG_BEFORE, LONG_AFTER = 100e-9, 950e-9
# start case pd_release as the start bench runs it
PD_RELEASE = am_cases.START_CASES["pd_release"][3]
PD_ENTRY = am_cases.microns(am_cases.START_CASES["pd_release"][1]["t_pd"]) * 1e-6
SETTLE_BAND = am_cases.SETTLE_BAND


# ---- reading ----------------------------------------------------------------------------

def read_columns(path, scale):
    """A wrdata file (wr_singlescale, wr_vecnames) whose first column is named scale and rises."""
    header, data = am_measure.read_table(path)
    if header[0].lower() != scale:
        raise MeasureError(f"{path}: the first column is not {scale}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not rise")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def read_figures(path, names):
    """The figures a bench printed as 'name = number'; every one of names must be there, once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number: {text!r}")
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {name} is not finite")
            if name in figures:
                raise MeasureError(f"{path}: {name} printed twice")
            figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def bench_folder(run, bench, corner):
    return os.path.join(run, "spec", bench, corner)


def sweep_data(run):
    """Each corner's outputs against VDDA and against temperature (sweep bench)."""
    data = {}
    for corner in CORNERS:
        folder = bench_folder(run, "sweep", corner)
        vdda = read_columns(os.path.join(folder, "sweep_vdda.txt"), "v-sweep")
        temp = read_columns(os.path.join(folder, "sweep_temp.txt"), "temp-sweep")
        for name, table in (("sweep_vdda.txt", vdda), ("sweep_temp.txt", temp)):
            for j in range(am_measure.OUTPUTS):
                if f"iout{j}" not in table:
                    raise MeasureError(f"{folder}/{name}: no iout{j}")
        data[corner] = (vdda, temp)
    return data


def mc_samples(run):
    """state_dev_pct and rot_dev_pct of every sample of a mismatch run at tt, by sample number."""
    folder = os.path.join(run, "spec", "mc")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such folder")
    numbers = []
    for entry in os.listdir(folder):
        match = re.fullmatch(r"tt_sample_(\d+)", entry)
        if match:
            numbers.append(int(match.group(1)))
    if len(numbers) < 2:
        raise MeasureError(f"{folder}: fewer than two samples")
    numbers.sort()
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"{folder}: samples are not numbered 1 to {len(numbers)}")
    state, rotation = [], []
    for number in numbers:
        figures = read_figures(os.path.join(folder, f"tt_sample_{number}", "post.log"),
                               ["state_dev_pct", "rot_dev_pct"])
        state.append(figures["state_dev_pct"])
        rotation.append(figures["rot_dev_pct"])
    return np.array(state), np.array(rotation)


def three_sigma(values):
    """Mean plus three standard deviations (sample standard deviation)."""
    return float(np.mean(values) + 3 * np.std(values, ddof=1))


def handover(run):
    """OUT0's current and the select pairs that change at output 0 around the first measured edge."""
    waves = am_measure.load(os.path.join(bench_folder(run, "func", "tt"), "wave.txt"))
    edges = am_measure.clock_edges(waves, 4.4e-6)
    if not len(edges):
        raise MeasureError("func: no clock edge after 4.4 us")
    edge = float(edges[0])
    time = waves["time"]
    inside = (time >= edge - BEFORE_EDGE) & (time <= edge + AFTER_EDGE)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("func: fewer than ten points around the edge")
    joining, leaving = [], []
    for group in range(am_measure.GROUPS):
        name = f"selb{4 * group}"
        whole = am_measure.wave(waves, name)
        # half the line's own off level: the select rail lies well below VDDA
        level = 0.5 * float(whole.max())
        line = whole[inside]
        if line[0] > level > line[-1]:
            joining.append(name)
        elif line[0] < level < line[-1]:
            leaving.append(name)
    if len(joining) != 1 or len(leaving) != 1:
        raise MeasureError(f"func: output 0 has {len(joining)} joining and {len(leaving)} leaving groups at {edge:.4g} s")

    def pair(name):
        complement = "selt" + name[4:]
        return name, am_measure.wave(waves, name)[inside], am_measure.wave(waves, complement)[inside]

    # as much of the state after the edge as the waveform holds
    longer = (time >= edge - LONG_BEFORE) & (time <= edge + LONG_AFTER)
    return {
        "edge": edge,
        "time": time[inside] - edge,
        "iout0": am_measure.wave(waves, "iout0")[inside],
        "long_time": time[longer] - edge,
        "long_iout0": am_measure.wave(waves, "iout0")[longer],
        "joining": pair(joining[0]),
        "leaving": pair(leaving[0]),
    }


def start_up(run):
    """The four outputs of the start case pd_release, and their settling time as the start bench measures it."""
    path = os.path.join(bench_folder(run, "start", "tt"), "pd_release", "pd_release.txt")
    waves = am_measure.load(path)
    time = waves["time"]
    measure = PD_RELEASE + am_cases.MEASURE_AFTER
    stop = measure + am_cases.MEASURE_WINDOW
    currents = [am_measure.wave(waves, f"iout{j}") for j in range(am_measure.OUTPUTS)]
    final = [am_measure.window_mean(time, current, measure, stop) for current in currents]
    if min(final) <= 0:
        raise MeasureError(f"{path}: an output carries no current {am_cases.MEASURE_AFTER * 1e6:g} us after release")
    return time, currents, final, am_cases.settle_time(time, currents, PD_RELEASE, final)


AGING_NAMES = ["drift_pct", "frozen_drift_pct", "drift_analog_pct", "frozen_drift_analog_pct"]


def aging_figures(run):
    """The aging bench's printed drifts, rotating and frozen, on both scales, at each corner."""
    return {corner: read_figures(os.path.join(bench_folder(run, "aging", corner), "command.log"), AGING_NAMES)
            for corner in CORNERS}


def describe(run):
    """Which command made a run folder (signoff run leaves report.json, signoff sim does not), and where."""
    kind = "signoff run" if os.path.isfile(os.path.join(run, "report.json")) else "signoff sim"
    where = os.path.abspath(run)
    if where.startswith(ROOT + os.sep):
        return f"{kind}, {os.path.relpath(where, ROOT)}"
    return f"{kind}, .../{'/'.join(where.split(os.sep)[-3:])}"


# ---- drawing ----------------------------------------------------------------------------

def figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)


def save(fig, out, name):
    import matplotlib.pyplot as plt
    path = os.path.join(out, name)
    title = getattr(fig, "_suptitle", None)
    if title is not None:
        title.set_fontsize(10)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(path)
    if size > LARGEST_PNG:
        raise MeasureError(f"{path}: {size} bytes, over {LARGEST_PNG}")
    print(f"plots: wrote {os.path.relpath(path, ROOT)}, {size} bytes")


def plot_sweep(data, source, out):
    fig, (left, right) = figure(1, 2, sharey=True)
    for corner, (vdda, temp) in data.items():
        left.plot(vdda["v-sweep"], vdda["iout0"] * 1e6, color=COLOURS[corner], label=CORNER_LABELS[corner])
        right.plot(temp["temp-sweep"], temp["iout0"] * 1e6, color=COLOURS[corner], label=CORNER_LABELS[corner])
    for axis in (left, right):
        axis.axhline(OUT_MIN_UA, color="k", linestyle="--", linewidth=0.8)
        axis.axhline(OUT_MAX_UA, color="k", linestyle="--", linewidth=0.8)
    left.text(2.42, OUT_MIN_UA + 0.2, "out_min 2 uA", fontsize=8)
    left.text(2.42, OUT_MAX_UA - 0.6, "out_max 12 uA", fontsize=8)
    left.set_xlabel("VDDA (V), at the corner's temperature")
    right.set_xlabel("temperature (C), at the corner's VDDA")
    left.set_ylabel("OUT0 current (uA)")
    left.set_ylim(0, 13)
    right.legend(loc="lower right")
    fig.suptitle(f"Output current, frozen in state 0 (.dc, no rotation, nominal devices)\n"
                 f"sweep bench, {VIEW}; {source}")
    save(fig, out, "am_sweep.png")


def plot_mc(state, rotation, source, out):
    fig, (left, right) = figure(1, 2)
    for axis, values, limit, name in ((left, state, STATE_MATCH_PCT, "within-state deviation (%)"),
                                      (right, rotation, ROTATION_MATCH_PCT, "rotation-average deviation (%)")):
        axis.hist(values, bins=np.linspace(0, limit * 1.1, 45), color="tab:blue", alpha=0.8)
        bound = three_sigma(values)
        axis.axvline(bound, color="tab:orange", label=f"mean + 3 sigma {bound:.3g}%")
        axis.axvline(limit, color="k", linestyle="--", label=f"limit {limit:g}%")
        axis.set_xlim(0, limit * 1.1)
        axis.set_xlabel(name)
        axis.legend(loc="upper right")
    left.set_ylabel("samples")
    fig.suptitle(f"Matching over {len(state)} mismatch samples at tt (largest of four outputs, one rotation)\n"
                 f"mc bench, {VIEW}; {source}")
    save(fig, out, "am_mc.png")


def plot_handover(found, source, out, reference=None, reference_source=None):
    """OUT0 and the select pairs around one edge; reference is the same handover without the output filter."""
    fig, (top, long, middle, bottom) = figure(4, 1, gridspec_kw={"height_ratios": [2, 2, 1, 1]})
    fig.set_size_inches(WIDTH, HEIGHT * 1.5)
    time_ns = found["time"] * 1e9
    if reference is not None:
        for axis, key, times in ((top, "iout0", "time"), (long, "long_iout0", "long_time")):
            axis.plot(reference[times] * (1e9 if axis is top else 1e6), reference[key] * 1e6, color="tab:grey",
                      linewidth=0.8, label=f"without C_O ({reference_source})")
    top.plot(time_ns, found["iout0"] * 1e6, color="tab:blue", linewidth=0.9, label="with C_O")
    long.plot(found["long_time"] * 1e6, found["long_iout0"] * 1e6, color="tab:blue", linewidth=0.9, label="with C_O")
    centre = float(np.median(found["long_iout0"])) * 1e6
    long.set_ylim(centre - 0.02, centre + 0.02)
    top.set_ylabel("OUT0 (uA)")
    long.set_ylabel("OUT0 (uA)")
    long.set_xlabel("time from the clock edge (us)")
    top.legend(loc="upper right", fontsize=7)
    long.legend(loc="upper right", fontsize=7)
    top.sharex(middle)
    middle.sharex(bottom)
    for axis, (name, selb, selt), what in ((middle, found["joining"], "joins"), (bottom, found["leaving"], "leaves")):
        group = int(name[4:]) // 4
        axis.plot(time_ns, selb, color="tab:green", label=f"{name.upper()} (group {group} {what})")
        axis.plot(time_ns, selt, color="tab:red", label=f"SELT{name[4:]}")
        axis.set_ylabel("V")
        axis.legend(loc="center right", fontsize=7)
    bottom.set_xlabel(f"time from the clock edge at {found['edge'] * 1e6:.3f} us (ns)")
    fig.suptitle(f"A handover into the diode load at tt (a drain switch is on while its SELB is low)\n"
                 f"func bench, {VIEW}; {source}")
    save(fig, out, "am_handover.png")


def plot_start(found, source, out):
    time, currents, final, settle = found
    fig, (left, right) = figure(1, 2, gridspec_kw={"width_ratios": [3, 2]})
    for j, current in enumerate(currents):
        left.plot(time * 1e6, current * 1e6, linewidth=0.9, label=f"OUT{j}")
        right.plot((time - PD_RELEASE) * 1e6, current * 1e6, linewidth=0.9)
    left.axvspan(PD_ENTRY * 1e6, PD_RELEASE * 1e6, color="grey", alpha=0.15, label="PD high")
    left.set_xlabel("time (us)")
    left.set_ylabel("output current (uA)")
    left.legend(loc="lower right")
    mean = float(np.mean(final)) * 1e6
    right.axhspan(mean * (1 - SETTLE_BAND), mean * (1 + SETTLE_BAND), color="tab:green", alpha=0.2, label="1% band")
    right.axvline(settle * 1e6, color="k", linestyle="--", linewidth=0.8, label=f"settled {settle * 1e6:.2f} us")
    right.set_xlim(0, 10)
    right.set_ylim(0, mean * 1.3)
    right.set_xlabel("time after PD release (us)")
    right.legend(loc="lower right")
    fig.suptitle(f"Start-up after PD release at tt (HOLD high, rotation still)\n"
                 f"start bench, case pd_release, {VIEW}; {source}")
    save(fig, out, "am_start.png")


def plot_aging(figures, source, out):
    fig, axes = figure(1, 2, sharey=True)
    place = np.arange(len(CORNERS))
    for axis, label, title in ((axes[0], "", "30 mV on the most stressed instance"),
                               (axes[1], "_analog", "30 mV on the most stressed current-carrying device")):
        rotating = [figures[corner][f"drift{label}_pct"] for corner in CORNERS]
        frozen = [figures[corner][f"frozen_drift{label}_pct"] for corner in CORNERS]
        axis.bar(place - 0.2, rotating, 0.4, color="tab:blue", label="rotating")
        axis.bar(place + 0.2, frozen, 0.4, color="tab:grey", label="frozen (HOLD)")
        for x, value in zip(place, rotating):
            axis.text(x - 0.2, value * 1.08, f"{value:.3g}", ha="center", fontsize=8)
        for x, value in zip(place, frozen):
            axis.text(x + 0.2, value * 1.08, f"{value:.3g}", ha="center", fontsize=8)
        axis.axhline(AGING_DRIFT_PCT, color="k", linestyle="--", linewidth=0.8, label="limit 0.3%")
        axis.set_yscale("log")
        axis.set_xticks(place, [CORNER_LABELS[corner] for corner in CORNERS])
        axis.set_title(title, fontsize=9)
    axes[0].set_ylabel("largest ratio drift (%)")
    axes[0].legend(loc="upper left")
    fig.suptitle(f"Aging drift with output 0 disabled during stress, rotating against frozen\n"
                 f"aging bench, {VIEW}; {source}")
    save(fig, out, "am_aging.png")


PLOTS = ("sweep", "mc", "handover", "start", "aging")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/ankle_mirror",
                        help="run folder of signoff run or signoff sim (holding spec/)")
    parser.add_argument("--sweep", help="run folder of the sweep bench (default: run)")
    parser.add_argument("--mc", help="run folder of the mismatch run (default: run)")
    parser.add_argument("--func", help="run folder of func at tt (default: run)")
    parser.add_argument("--func-unfiltered", help="run folder of func at tt on a copy without C_O, drawn beside the "
                        "handover (optional)")
    parser.add_argument("--start", help="run folder of start at tt (default: run)")
    parser.add_argument("--aging", help="run folder of aging at the three corners (default: run)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--label", action="append", default=[], metavar="PLOT=TEXT",
                        help="name the run of one plot in its title (e.g. start='CI run, commit 42d43a2')")
    args = parser.parse_args(argv)
    labels = {}
    for item in args.label:
        name, _, text = item.partition("=")
        if name not in PLOTS + ("unfiltered",) or not text:
            parser.error(f"--label needs PLOT=TEXT with PLOT one of {', '.join(PLOTS)}: {item!r}")
        labels[name] = text
    runs = {name: getattr(args, "func" if name == "handover" else name) or args.run for name in PLOTS}
    try:
        # read every input before drawing, so a bad one leaves no picture behind
        read = {"sweep": sweep_data, "mc": mc_samples, "handover": handover, "start": start_up, "aging": aging_figures}
        inputs = {}
        reference = None
        if "handover" in args.only and args.func_unfiltered:
            print(f"plots: reading the handover without C_O from {args.func_unfiltered}", flush=True)
            reference = handover(args.func_unfiltered)
        for name in args.only:
            print(f"plots: reading {name} from {runs[name]}", flush=True)
            inputs[name] = read[name](runs[name])
        for name in args.only:
            source = labels.get(name) or describe(runs[name])
            if name == "sweep":
                plot_sweep(inputs[name], source, args.out)
            elif name == "mc":
                plot_mc(*inputs[name], source, args.out)
            elif name == "handover":
                plot_handover(inputs[name], source, args.out, reference,
                              labels.get("unfiltered") or (describe(args.func_unfiltered) if reference else None))
            elif name == "start":
                plot_start(inputs[name], source, args.out)
            else:
                plot_aging(inputs[name], source, args.out)
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
