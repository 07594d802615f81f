#!/usr/bin/env python3
"""am_measure: figures of the ankle_mirror benches from their waveform files."""

import argparse
import math
import os
import sys

import numpy as np

OUTPUTS = 4
GROUPS = 4
STATES = 4
NOMINAL_UA = 5.0
STATE_ERROR_PCT = 5.0
HANDOVER_WINDOW = 100e-9
# lowest off level of a select line: the select rail sits near 1 V at the slow corner
SELECT_MIN_HIGH = 0.5
# handover charge into an output: the span runs from just before the clock edge to five output
# time constants after it, and the baseline through the state means of the two states before it
# and of its own, each taken from the end of its state after the span of the handover before it
CHARGE_LEAD = 10e-9
CHARGE_TAUS = 5
CHARGE_MIN_WINDOW = 50e-9
# a woken output's current is read over the stretch that ends this long after its unpark edge
WAKE_AT = 1e-6
WAKE_WINDOW = (-100e-9, -10e-9)
# select-pair timing: edge levels from the settled stretches, a line that moves less never switches
EDGE_LOW, EDGE_HIGH = 0.2, 0.8
SETTLED_FRACTION = 0.1
LINE_MIN_SWING = 0.3


class MeasureError(Exception):
    """A waveform that can't give the figure asked for."""


def read_table(path):
    """The header and the rows of a wrdata file written with wr_singlescale and wr_vecnames:
    every row as long as the header, every field a finite number, at least three rows."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    if not header or len(rows) < 3:
        raise MeasureError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return header, data


def load(path):
    # read a wrdata file written with wr_singlescale and wr_vecnames
    header, data = read_table(path)
    waves = {name.lower(): data[:, column] for column, name in enumerate(header)}
    if "time" not in waves:
        raise MeasureError(f"{path}: no time column")
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return waves


def wave(waves, name):
    if name not in waves:
        raise MeasureError(f"no vector {name} in the waveform")
    return waves[name]


def crossings(time, value, level, rising):
    # find interpolated times where value crosses level in one direction
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def interpolate(time, value, at):
    return float(np.interp(at, time, value))


def window_points(time, value, start, stop):
    # the waveform's own points between two instants, ends interpolated
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([interpolate(time, value, start)], value[inside], [interpolate(time, value, stop)]))
    return t, v


def trapezoid(t, v):
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def window_mean(time, value, start, stop):
    # trapezoidal average between two instants, ends interpolated
    t, v = window_points(time, value, start, stop)
    return trapezoid(t, v) / (stop - start)


def clock_edges(waves, after):
    time, clock = wave(waves, "time"), wave(waves, "clk")
    level = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.3:
        raise MeasureError("the clock does not toggle")
    edges = crossings(time, clock, level, rising=True)
    return edges[edges >= after]


def rotation(waves, after):
    """State means of every output over the first whole rotation after a given instant."""
    edges = clock_edges(waves, after)
    if len(edges) < STATES + 1:
        raise MeasureError(f"fewer than {STATES + 1} clock edges after {after:.4g} s")
    edges = edges[:STATES + 1]
    time = wave(waves, "time")
    currents = [wave(waves, f"iout{j}") for j in range(OUTPUTS)]
    means = np.array([[window_mean(time, current, edges[s], edges[s + 1]) for current in currents]
                      for s in range(STATES)])
    return edges, means


def state_deviation_pct(means):
    # largest deviation of an output from the four-output mean within a state
    centre = means.mean(axis=1, keepdims=True)
    return float(np.max(np.abs(means / centre - 1)) * 100)


def rotation_deviation_pct(means):
    average = means.mean(axis=0)
    return float(np.max(np.abs(average / average.mean() - 1)) * 100)


def select_levels(waves, edges):
    """Middle of each SELB line's swing over the rotation: half its off level, which is its median.

    A select line is off three states of four, so its median is its off level whatever the rail
    that sets it; a line whose off level is under SELECT_MIN_HIGH never switches.
    """
    time = wave(waves, "time")
    levels = {}
    for line in range(GROUPS * OUTPUTS):
        name = f"selb{line}"
        high = settled_median(time, wave(waves, name), edges[0], edges[-1])
        if high < SELECT_MIN_HIGH:
            raise MeasureError(f"{name} sits at {high:.3g} V over the rotation: no off level")
        levels[name] = 0.5 * high
    return levels


def switch_codes(waves, edges):
    # drain-switch code of each group at the middle of each state: True = switch on
    time = wave(waves, "time")
    levels = select_levels(waves, edges)
    codes = []
    for s in range(len(edges) - 1):
        middle = 0.5 * (edges[s] + edges[s + 1])
        codes.append([[interpolate(time, wave(waves, f"selb{4 * g + j}"), middle) < levels[f"selb{4 * g + j}"]
                       for j in range(OUTPUTS)] for g in range(GROUPS)])
    return codes


def state_errors(codes, means):
    """States whose codes are not output (g + k) mod 4 for a k that steps by one, or whose means stray."""
    best = None
    for first in range(STATES):
        wrong = 0
        for s, code in enumerate(codes):
            k = (first + s) % STATES
            expected = [[j == (g + k) % OUTPUTS for j in range(OUTPUTS)] for g in range(GROUPS)]
            stray = np.any(np.abs(means[s] / means[s].mean() - 1) * 100 > STATE_ERROR_PCT)
            wrong += int(code != expected or stray)
        best = wrong if best is None else min(best, wrong)
    return best


def overlaps(waves, edges):
    """Make-before-break overlap of every handover: outgoing switch's off minus incoming switch's on."""
    time = wave(waves, "time")
    levels = select_levels(waves, edges)
    found = []
    for edge in edges:
        for g in range(GROUPS):
            on, off = [], []
            for j in range(OUTPUTS):
                line = wave(waves, f"selb{4 * g + j}")
                level = levels[f"selb{4 * g + j}"]
                falls = crossings(time, line, level, rising=False)
                rises = crossings(time, line, level, rising=True)
                on += [t for t in falls if edge - 1e-9 <= t <= edge + HANDOVER_WINDOW]
                off += [t for t in rises if edge - 1e-9 <= t <= edge + HANDOVER_WINDOW]
            if len(on) == 1 and len(off) == 1:
                found.append((off[0] - on[0]) * 1e9)
    if not found:
        raise MeasureError("no handover found")
    return found


def ripple_pp_pct(waves, edges):
    time = wave(waves, "time")
    inside = (time >= edges[0]) & (time <= edges[-1])
    worst = 0.0
    for j in range(OUTPUTS):
        current = wave(waves, f"iout{j}")[inside]
        worst = max(worst, float((current.max() - current.min()) / abs(current.mean()) * 100))
    return worst


def charge_windows(edge, period, tau_out):
    """The span of the handover at a clock edge and the three baseline windows, each (start, stop) in s.

    The span holds CHARGE_TAUS output time constants after the edge. The windows are the ends of
    the two states before the edge and of the state after it, each after its handover's span. A
    span that leaves no room for a window in the state fails.
    """
    reach = CHARGE_TAUS * tau_out
    if reach + CHARGE_LEAD + CHARGE_MIN_WINDOW > period:
        raise MeasureError(f"{CHARGE_TAUS} output time constants of {tau_out * 1e9:.4g} ns and a "
                           f"{CHARGE_MIN_WINDOW * 1e9:.0f} ns baseline do not fit in a {period * 1e9:.4g} ns state")
    windows = [(edge + n * period + reach, edge + (n + 1) * period - CHARGE_LEAD) for n in (-2, -1, 0)]
    span = (edge - CHARGE_LEAD, edge + reach)
    return span, windows


def settling_baseline(centres, means, t):
    """The baseline at instants t through three window means a state apart.

    The whole circuit is still settling when the rotation is measured (the state means move by a
    few nA at slow, each move about a quarter of the one before), and a straight line through the
    two nearest means reads the curvature as charge. An exponential through the three means
    follows it; where the means do not settle one way (their ratio of moves outside 0 to 1) the
    baseline is the straight line through the last two.
    """
    (t0, t1, t2), (m0, m1, m2) = centres, means
    first, second = m1 - m0, m2 - m1
    ratio = second / first if first != 0 else 0.0
    if 0 < ratio < 1:
        rate = -math.log(ratio) / (t2 - t1)
        amplitude = second / (math.exp(-rate * (t2 - t1)) - 1)
        return m1 + amplitude * (np.exp(-rate * (t - t1)) - 1)
    return m1 + second * (t - t1) / (t2 - t1)


def handover_charge(time, current, edge, period, tau_out):
    """Gross and net charge, in C, that the handover at a clock edge moves into one output.

    The baseline runs through the means of the three windows of charge_windows (settling_baseline);
    gross is the integral of the current's distance from it over the span, net the signed
    integral over the same span. A state-to-state step of the mean (mismatch) is not told apart
    from charge, so the figure is for nominal devices.
    """
    span, windows = charge_windows(edge, period, tau_out)
    if windows[0][0] < time[0] or windows[-1][1] > time[-1]:
        raise MeasureError(f"the handover at {edge:.4g} s needs the waveform from {windows[0][0]:.4g} "
                           f"to {windows[-1][1]:.4g} s; it holds {time[0]:.4g} to {time[-1]:.4g} s")
    centres = [0.5 * (start + stop) for start, stop in windows]
    means = [window_mean(time, current, *window) for window in windows]
    t, i = window_points(time, current, *span)
    residual = i - settling_baseline(centres, means, t)
    return trapezoid(t, np.abs(residual)), trapezoid(t, residual)


def handover_charges(waves, edges, tau_out):
    """Gross and net charge of every handover into every output, arrays [handover, output] in C.

    The handovers are those at the edges that start the measured rotation's states; the state
    length is the clock period over them.
    """
    if len(edges) < STATES + 1:
        raise MeasureError(f"{len(edges) - 1} states, a rotation has {STATES}")
    period = float(np.median(np.diff(edges)))
    time = wave(waves, "time")
    currents = [wave(waves, f"iout{j}") for j in range(OUTPUTS)]
    charges = np.array([[handover_charge(time, current, edge, period, tau_out) for current in currents]
                        for edge in edges[:STATES]])
    return charges[:, :, 0], charges[:, :, 1]


def charge_figures(waves, edges, tau_out):
    """The largest gross and the largest net (magnitude) handover charge, in fC, and where the gross sits."""
    gross, net = handover_charges(waves, edges, tau_out)
    edge, output = np.unravel_index(np.argmax(gross), gross.shape)
    return {
        "handover_q_fc": float(gross.max() * 1e15),
        "handover_net_fc": float(np.abs(net).max() * 1e15),
        "handover_q_edge": int(edge),
        "handover_q_out": int(output),
    }


def func_figures(waves, after):
    edges, means = rotation(waves, after)
    average = means.mean(axis=0) * 1e6
    found = overlaps(waves, edges)
    time = wave(waves, "time")
    return {
        "iout_min_ua": float(average.min()),
        "iout_max_ua": float(average.max()),
        "iavg_dev_pct": float(np.max(np.abs(average / NOMINAL_UA - 1)) * 100),
        "errors": state_errors(switch_codes(waves, edges), means),
        "ivdda_ua": window_mean(time, wave(waves, "ivdda"), edges[0], edges[-1]) * 1e6,
        "ripple_pp_pct": ripple_pp_pct(waves, edges),
        "overlap_min_ns": min(found),
        "overlap_max_ns": max(found),
        "overlap_spread_ns": max(found) - min(found),
        "state_dev_pct": state_deviation_pct(means),
        "rot_dev_pct": rotation_deviation_pct(means),
        **{f"iout{j}_ua": float(average[j]) for j in range(OUTPUTS)},
    }


def swing_pp_mv(waves, name, edges):
    """Peak-to-peak of a node voltage over the measured rotation, in mV."""
    time, value = wave(waves, "time"), wave(waves, name)
    inside = (time >= edges[0]) & (time <= edges[-1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{name}: fewer than three points in the rotation")
    return float((value[inside].max() - value[inside].min()) * 1e3)


def handover_figures(waves, after, tau_out):
    """func's figures with the swings of VC and of unit 0's gate, and the handover charge.

    tau_out is the longest output time constant that the handover charge's span must hold.
    """
    figures = func_figures(waves, after)
    edges, _ = rotation(waves, after)
    figures["vc_pp_mv"] = swing_pp_mv(waves, "vc", edges)
    figures["vg_pp_mv"] = swing_pp_mv(waves, "vgate0", edges)
    figures.update(charge_figures(waves, edges, tau_out))
    return figures


# standby patterns, named EN[3:0]: name -> outputs disabled (EN[j] low); one of each class under the
# rotation (one asleep, an adjacent pair, three, an alternate pair), in the order the bench visits them
STANDBY_PATTERNS = {"1110": (0,), "1100": (0, 1), "1000": (0, 1, 2), "1010": (0, 2)}


def pattern_shift(waves, reference, after, disabled):
    """One enable pattern's rotation against the all-enabled one: worst enabled shift, VG step, disabled current."""
    edges_a, means_a = reference
    edges_b, means_b = rotation(waves, after)
    if edges_b[0] < edges_a[-1]:
        raise MeasureError("the two rotations overlap")
    average_a, average_b = means_a.mean(axis=0), means_b.mean(axis=0)
    enabled = [j for j in range(OUTPUTS) if j not in disabled]
    if not enabled or len(enabled) == OUTPUTS:
        raise MeasureError(f"a standby pattern disables {len(disabled)} of {OUTPUTS} outputs")
    shift = max(abs(average_b[j] / average_a[j] - 1) * 100 for j in enabled)
    time, gate = wave(waves, "time"), wave(waves, "vg")
    level = window_mean(time, gate, edges_a[0], edges_a[-1])
    inside = (time >= edges_b[0]) & (time <= edges_b[-1])
    return float(shift), float(np.max(np.abs(gate[inside] - level)) * 1e3), \
        float(max(abs(average_b[j]) for j in disabled) * 1e6)


def standby_figures(waves, before, after):
    """Enabled outputs' rotation averages under each enable pattern against all enabled.

    after maps a pattern name of STANDBY_PATTERNS to the instant its rotation starts after;
    every pattern must be there. The worst of the patterns is the row's figure.
    """
    missing = [name for name in STANDBY_PATTERNS if name not in after]
    unknown = [name for name in after if name not in STANDBY_PATTERNS]
    if missing or unknown:
        raise MeasureError(f"standby patterns: missing {missing}, unknown {unknown}")
    reference = rotation(waves, before)
    figures = {}
    for name, disabled in STANDBY_PATTERNS.items():
        shift, step, idle = pattern_shift(waves, reference, after[name], disabled)
        figures[f"shift_{name}_pct"] = shift
        figures[f"vg_step_{name}_mv"] = step
        figures[f"idisabled_{name}_ua"] = idle
    names = list(STANDBY_PATTERNS)
    figures.update(wake_figures(waves, after))
    figures["shift_pct"] = max(figures[f"shift_{name}_pct"] for name in names)
    figures["vg_step_mv"] = max(figures[f"vg_step_{name}_mv"] for name in names)
    figures["idisabled_ua"] = max(figures[f"idisabled_{name}_ua"] for name in names)
    return figures


def unpark_edge(waves, output, level, before):
    """The clock edge at which an output wakes: its current's last rise through `level` before an instant.

    The rise must come within half of WAKE_AT after a clock edge: the output's filter and the
    diode load take a few hundred nanoseconds to come up from the asleep level.
    """
    time, current = wave(waves, "time"), wave(waves, f"iout{output}")
    rises = crossings(time, current, level, rising=True)
    rises = rises[rises < before]
    if not len(rises):
        raise MeasureError(f"output {output} does not wake before {before:.4g} s")
    edges = clock_edges(waves, 0.0)
    edges = edges[edges <= rises[-1] + 1e-9]
    if not len(edges) or rises[-1] - edges[-1] > 0.5 * WAKE_AT:
        raise MeasureError(f"output {output} wakes at {rises[-1]:.4g} s, not at a clock edge")
    return float(edges[-1])


def wake_figures(waves, after):
    """Each output that wakes between two patterns: its current by WAKE_AT after its unpark edge.

    The figure is the mean over WAKE_WINDOW before that instant against the output's average over
    the next pattern's rotation, in %; the worst of the woken outputs is wake_pct.
    """
    names = list(STANDBY_PATTERNS)
    figures = {}
    for previous, name in zip(names, names[1:]):
        woken = [j for j in STANDBY_PATTERNS[previous] if j not in STANDBY_PATTERNS[name]]
        if not woken:
            continue
        edges, means = rotation(waves, after[name])
        average = means.mean(axis=0)
        time = wave(waves, "time")
        for j in woken:
            edge = unpark_edge(waves, j, 0.5 * average[j], edges[0] + 0.5 * (edges[1] - edges[0]))
            at = edge + WAKE_AT
            level = window_mean(time, wave(waves, f"iout{j}"), at + WAKE_WINDOW[0], at + WAKE_WINDOW[1])
            figures[f"wake_{name}_out{j}_pct"] = float(abs(level / average[j] - 1) * 100)
            figures[f"wake_{name}_out{j}_edge_us"] = edge * 1e6
    if not figures:
        raise MeasureError("no output wakes between the standby patterns")
    figures["wake_pct"] = max(value for key, value in figures.items() if key.endswith("_pct"))
    return figures


def pattern_times(items):
    """NAME=SECONDS items of the command line -> {name: seconds}; garbled or repeated items fail."""
    times = {}
    for item in items:
        name, sep, value = item.partition("=")
        if not sep or name in times:
            raise MeasureError(f"standby: bad or repeated pattern item {item!r}")
        times[name] = seconds(value)
    return times


def seconds(text):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"not a time: {text!r}")


def line_figures(waves, low, high):
    _, means_low = rotation(waves, low)
    _, means_high = rotation(waves, high)
    average_low, average_high = means_low.mean(axis=0), means_high.mean(axis=0)
    change = np.abs(average_high / average_low - 1) * 100
    return {
        "dline_pct": float(change.max()),
        "iout_low_ua": float(average_low.mean() * 1e6),
        "iout_high_ua": float(average_high.mean() * 1e6),
    }


def pd_figures(waves, start, stop):
    time = wave(waves, "time")
    return {
        "ivdda_na": window_mean(time, wave(waves, "ivdda"), start, stop) * 1e9,
        "ivddl_na": window_mean(time, wave(waves, "ivddl"), start, stop) * 1e9,
        "iout_pd_na": max(abs(window_mean(time, wave(waves, f"iout{j}"), start, stop)) for j in range(OUTPUTS)) * 1e9,
    }


def settled_median(time, value, start, stop):
    # median of a line over a stretch, on an even time grid so that dense edge points do not weigh more
    grid = np.linspace(start, stop, 201)
    return float(np.median(np.interp(grid, time, value)))


def line_middle(value, name):
    # middle of a select line's range; a line that moves less than LINE_MIN_SWING never switches
    low, high = float(value.min()), float(value.max())
    if high - low < LINE_MIN_SWING:
        raise MeasureError(f"{name} never switches: it spans {(high - low) * 1e3:.3g} mV")
    return 0.5 * (low + high)


def line_crossings(time, value, name):
    """Every crossing of a select line through the middle of its range, in time order."""
    middle = line_middle(value, name)
    return np.sort(np.concatenate((crossings(time, value, middle, rising=True),
                                   crossings(time, value, middle, rising=False))))


def line_edge(time, value, name, at, rising):
    """20 to 80% time and 50% instant, in s, of a line's edge whose middle crossing is at `at`.

    The levels are the line's own, settled on either side of the edge: time-weighted medians of
    the first and of the last SETTLED_FRACTION of the stretch around the edge, which reaches on
    both sides halfway to the nearest other middle crossing of the line, or to the waveform's end
    if that is nearer. The 20% instant is the last crossing of its level before the 50% instant,
    the 80% instant the first after it.
    """
    others = line_crossings(time, value, name)
    others = np.delete(others, np.argmin(np.abs(others - at)))
    half = min(list(np.abs(others - at) / 2) + [at - time[0], time[-1] - at])
    if half <= 0:
        raise MeasureError(f"{name}: the edge at {at:.4g} s lies at the waveform's end")
    span = 2 * half * SETTLED_FRACTION
    start = settled_median(time, value, at - half, at - half + span)
    end = settled_median(time, value, at + half - span, at + half)
    if (end - start) * (1 if rising else -1) < LINE_MIN_SWING:
        raise MeasureError(f"{name}: the edge at {at:.4g} s moves from {start:.3g} to {end:.3g} V")
    inside = (time >= at - half) & (time <= at + half)
    t, v = time[inside], value[inside]

    def instants(fraction):
        return crossings(t, v, start + fraction * (end - start), rising)

    middles = instants(0.5)
    if not len(middles):
        raise MeasureError(f"{name}: no 50% crossing near {at:.4g} s")
    t50 = float(middles[np.argmin(np.abs(middles - at))])
    lows, highs = instants(EDGE_LOW), instants(EDGE_HIGH)
    lows, highs = lows[lows <= t50], highs[highs >= t50]
    if not len(lows) or not len(highs):
        raise MeasureError(f"{name}: the edge at {at:.4g} s does not cross 20% and 80% of its swing")
    return float(highs[0] - lows[-1]), t50


def partner(time, selt, at, rising, reach):
    # SELT's middle crossing in one direction nearest to SELB's at `at`, no further than reach
    found = crossings(time, selt, line_middle(selt, "selt"), rising)
    if not len(found) or np.min(np.abs(found - at)) >= reach:
        raise MeasureError(f"selt does not switch with selb at {at:.4g} s")
    return float(found[np.argmin(np.abs(found - at))])


def lsel_figures(waves):
    """20 to 80% times and midpoint skew of one select pair at its first switch-on and the switch-off after it.

    Switch-on is SELB's first falling middle crossing with SELT's rising crossing nearest to it;
    switch-off is SELB's first rising crossing after that with SELT's falling crossing nearest to
    it, each SELT crossing nearer than half the on time. Levels come from the lines themselves
    (line_edge), never from a supply. The skew is t50(SELT) - t50(SELB), positive when SELT
    crosses later.
    """
    time, selb, selt = wave(waves, "time"), wave(waves, "selb"), wave(waves, "selt")
    middle = line_middle(selb, "selb")
    falls = crossings(time, selb, middle, rising=False)
    if not len(falls):
        raise MeasureError("selb never falls: no switch-on")
    rises = crossings(time, selb, middle, rising=True)
    rises = rises[rises > falls[0]]
    if not len(rises):
        raise MeasureError("selb never rises after its first fall: no switch-off")
    on, off = float(falls[0]), float(rises[0])
    reach = 0.5 * (off - on)
    on_selb, on_b50 = line_edge(time, selb, "selb", on, rising=False)
    on_selt, on_t50 = line_edge(time, selt, "selt", partner(time, selt, on, True, reach), rising=True)
    off_selb, off_b50 = line_edge(time, selb, "selb", off, rising=True)
    off_selt, off_t50 = line_edge(time, selt, "selt", partner(time, selt, off, False, reach), rising=False)
    return {
        "on_selb_fall_ns": on_selb * 1e9,
        "on_selt_rise_ns": on_selt * 1e9,
        "off_selb_rise_ns": off_selb * 1e9,
        "off_selt_fall_ns": off_selt * 1e9,
        "on_skew_ns": (on_t50 - on_b50) * 1e9,
        "off_skew_ns": (off_t50 - off_b50) * 1e9,
    }


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["func", "standby", "line", "pd", "lsel"])
    parser.add_argument("--wave", default=None, help="waveform file (default: $SIGNOFF_DIR/wave.txt)")
    parser.add_argument("--after", nargs="+", help="func: the rotation starts at the first clock edge after this; "
                        "standby: NAME=SECONDS for each pattern (1110, 1100, 1000, 1010)")
    parser.add_argument("--tau-out", type=float, help="func: the longest output time constant, in s, that the "
                        "handover charge's span must hold")
    parser.add_argument("--before", type=float, help="standby: all outputs enabled")
    parser.add_argument("--low", type=float, help="line: rotation at 2.4 V")
    parser.add_argument("--high", type=float, help="line: rotation at 3.6 V")
    parser.add_argument("--start", type=float, help="pd: window start")
    parser.add_argument("--stop", type=float, help="pd: window end")
    args = parser.parse_args(argv)
    path = args.wave or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.txt")
    needed = {"func": ["after", "tau_out"], "standby": ["before", "after"], "line": ["low", "high"], "pd": ["start", "stop"],
              "lsel": []}
    missing = [name for name in needed[args.bench] if getattr(args, name) is None]
    if missing:
        parser.error(f"{args.bench} needs --{' --'.join(name.replace('_', '-') for name in missing)}")
    try:
        waves = load(path)
        if args.bench == "func":
            if len(args.after) != 1:
                raise MeasureError("func takes one --after")
            figures = handover_figures(waves, seconds(args.after[0]), args.tau_out)
        elif args.bench == "standby":
            figures = standby_figures(waves, args.before, pattern_times(args.after))
        elif args.bench == "line":
            figures = line_figures(waves, args.low, args.high)
        elif args.bench == "lsel":
            figures = lsel_figures(waves)
        else:
            figures = pd_figures(waves, args.start, args.stop)
        report(figures)
    except MeasureError as error:
        print(f"am_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
