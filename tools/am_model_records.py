#!/usr/bin/env python3
"""am_model_records: the aging and standby records, run on the real-number model."""

# Both take the model's parameters from a model bench run at typical (make model-check) and
# run model/am_model_record_tb.sv in Icarus. Neither is in CI.
#
# aging: many rotations of random enable patterns (fixed seed), rotating and frozen. Each unit's
#   stress is the mean of max(0, |V_GS| - |V_th0|), as the aging bench takes it: the unit's
#   overdrive over 0.70 V while its gate is on VG or VGP, zero while parked at the rail. Each
#   case shifts its units' thresholds by 30 mV x stress / largest stress, and re-measures one
#   rotation with every output enabled. drift is the largest change of an output's ratio to
#   the four-output mean.
# standby: output 0 disabled for a long stretch and woken, rotating and frozen, with a fixed-seed
#   mismatch draw of the units and the units aging as they are stressed, scaled so that a unit
#   stressed through the whole stretch reaches 30 mV at its end. Rows of rotation means: every
#   rotation near the standby's start and end, every tenth between.

import argparse
import csv
import os
import re
import sys

import numpy as np

import am_cases
import am_measure
import am_model
from am_measure import MeasureError

ROOT = am_model.ROOT
SOURCES = ("rtl/am_seq.sv", "model/am_model.sv", "model/am_model_record_tb.sv")
TOP = "am_model_record_tb"
UNITS = 16
OUTPUTS = 4
AGING_MV = am_cases.AGING_MV
VTH0 = am_cases.VTH0["sg13_hv_pmos"]
# the model's refresh step: no settling in these runs, selects refresh it at every edge
STEP_NS = 1000
# unit mismatch from the kit's cards for one 2.8 um x 7 um unit: Avt 4.5 mV um, Abeta 0.4% um
UNIT_AREA_UM2 = 2.8 * 7.0
AVT_MV_UM = 4.5
ABETA_PCT_UM = 0.4
# re-measure: all enabled from reset; the rotation measured is states 8 to 11
MEASURE_CLOCKS = 12
# standby rows: every rotation within this of the standby's start and end
EDGE_ROWS_US = 200
MEASURED = slice(8, 12)


def run(folder, params, args, name):
    binary = am_model.compile_model(folder, SOURCES, TOP)
    extra = {"T_STEP_NS": STEP_NS}
    log = am_model.run_vvp(folder, binary, am_model.plusargs({**params, **extra}) + args,
                           "am_model_record_tb: finished")
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    return log


def stresses(log):
    """The sixteen 'stressN = value' lines of a record run, each once."""
    found = {}
    for index, value in re.findall(r"^stress(\d+) = (\S+)\s*$", log, re.M):
        index = int(index)
        if index in found or not 0 <= index < UNITS:
            raise MeasureError(f"stress{index}: repeated or out of range")
        try:
            found[index] = float(value)
        except ValueError:
            raise MeasureError(f"stress{index}: not a number: {value!r}")
    if sorted(found) != list(range(UNITS)):
        raise MeasureError(f"stress of units {sorted(set(range(UNITS)) - set(found))} missing")
    result = np.array([found[i] for i in range(UNITS)])
    if not np.all(np.isfinite(result)) or np.any(result < 0):
        raise MeasureError("a stress is negative or not finite")
    return result


def shifts(stress):
    """Threshold shifts (V): 30 mV on the most stressed unit, the rest in proportion."""
    if stress.max() <= 0:
        raise MeasureError("no unit carries stress")
    return AGING_MV * 1e-3 * stress / stress.max()


def state_rows(path):
    rows = am_measure.load(path)
    for name in ("en", *[f"iout{j}" for j in range(OUTPUTS)]):
        am_measure.wave(rows, name)
    return rows


def currents(rows):
    return np.stack([rows[f"iout{j}"] for j in range(OUTPUTS)], axis=1)


def ratios(means, enabled=(True,) * OUTPUTS):
    """Each output's current over the mean of the enabled ones."""
    enabled = np.asarray(enabled, dtype=bool)
    if not enabled.any():
        raise MeasureError("no output enabled")
    reference = means[..., enabled].mean(axis=-1, keepdims=True)
    if np.any(reference <= 0):
        raise MeasureError("the enabled outputs carry no current")
    return means / reference


def drift_pct(before, after):
    return float(np.max(np.abs(after - before)) * 100)


def measure(folder, params, frozen, dvth, name):
    """Rotation ratios and worst within-state deviation, every output enabled."""
    values = dict(params, **{f"DVTH{i}": float(dvth[i]) for i in range(UNITS)})
    rows_path = os.path.join(folder, f"{name}.txt")
    run(folder, values, ["+schedule=enabled", f"+clocks={MEASURE_CLOCKS}", f"+hold={int(frozen)}",
                         f"+rows={name}.txt"], name)
    states = currents(state_rows(rows_path))[MEASURED]
    if len(states) != 4:
        raise MeasureError(f"{name}: fewer than four measured states")
    return ratios(states.mean(axis=0)), am_measure.state_deviation_pct(states)


def aging(args, params):
    folder = os.path.join(args.out, "aging")
    os.makedirs(folder, exist_ok=True)
    vov = params["V_SG_UNIT"] - VTH0
    clocks = 4 * args.rotations
    table, units = [], []
    for case, frozen in (("rotating", False), ("frozen", True)):
        print(f"am_model_records: aging, {case}: {args.rotations} rotations of random enables", file=sys.stderr)
        log = run(folder, params, ["+schedule=random", f"+seed={args.seed}", f"+clocks={clocks}",
                                   f"+hold_max={args.hold_max}", f"+hold={int(frozen)}", f"+vov={vov:.9g}"],
                  f"stress_{case}")
        stress = stresses(log)
        dvth = shifts(stress)
        before, _ = measure(folder, params, frozen, np.zeros(UNITS), f"before_{case}")
        after, state_dev = measure(folder, params, frozen, dvth, f"after_{case}")
        drift = drift_pct(before, after)
        print(f"aging_{case}_drift_pct = {drift:.6g}")
        print(f"aging_{case}_state_dev_pct = {state_dev:.6g}")
        print(f"aging_{case}_dvth_spread_mv = {(dvth.max() - dvth.min()) * 1e3:.6g}")
        for j in range(OUTPUTS):
            table.append([case, j, f"{before[j]:.9f}", f"{after[j]:.9f}", f"{(after[j] - before[j]) * 100:.6f}"])
        for i in range(UNITS):
            units.append([case, i, i % 4, f"{stress[i]:.6f}", f"{dvth[i] * 1e3:.4f}"])
    write_csv(args.csv, ["case", "output", "ratio_before", "ratio_after", "drift_pct"], table)
    write_csv(re.sub(r"\.csv$", "", args.csv) + "_units.csv", ["case", "unit", "group", "stress_v", "dvth_mv"], units)


def mismatch(seed, gm_id):
    """Relative share of each unit: threshold and beta terms of the kit's cards, fixed seed."""
    draw = np.random.default_rng(seed)
    sigma_vth = AVT_MV_UM * 1e-3 / np.sqrt(UNIT_AREA_UM2)
    sigma_beta = ABETA_PCT_UM / 100 / np.sqrt(UNIT_AREA_UM2)
    return gm_id * sigma_vth * draw.standard_normal(UNITS) + sigma_beta * draw.standard_normal(UNITS)


def rotation_table(rows, first):
    """Means of every whole rotation of a state-row file, from state index first on."""
    states = currents(rows)[first:]
    count = len(states) // 4
    if count < 1:
        raise MeasureError("no whole rotation")
    means = states[:count * 4].reshape(count, 4, OUTPUTS).mean(axis=1)
    times = rows["time"][first:first + count * 4:4]
    patterns = rows["en"][first:first + count * 4:4]
    return times, patterns, means


def standby(args, params):
    folder = os.path.join(args.out, "standby")
    os.makedirs(folder, exist_ok=True)
    vov = params["V_SG_UNIT"] - VTH0
    standby_clocks = int(round(args.standby_ms * 1000))
    pre, post = 40, 40
    share = mismatch(args.seed, params["GM_ID"])
    values = dict(params, **{f"SHARE{i}": float(share[i]) for i in range(UNITS)})
    # a unit stressed through the whole stretch reaches 30 mV at its end
    per_vs = AGING_MV / (vov * standby_clocks * 1e-6)
    rows_out = []
    for case, frozen in (("rotating", False), ("frozen", True)):
        print(f"am_model_records: standby, {case}: {args.standby_ms:g} ms with output 0 disabled", file=sys.stderr)
        name = f"standby_{case}"
        run(folder, values, ["+schedule=standby", f"+pre={pre}", f"+standby={standby_clocks}", f"+post={post}",
                             f"+hold={int(frozen)}", f"+vov={vov:.9g}", f"+age_mv_per_vs={per_vs:.9g}",
                             f"+rows={name}.txt"], name)
        rows = state_rows(os.path.join(folder, f"{name}.txt"))
        # whole rotations from state 8 (units joined, rotation running); phase kept across the file
        times, patterns, means = rotation_table(rows, 8)
        enabled = np.array([[(int(p) >> j) & 1 for j in range(OUTPUTS)] for p in patterns], dtype=bool)
        ratio = np.array([ratios(m, e) for m, e in zip(means, enabled)])
        awake = np.all(enabled, axis=1)
        wake_index = np.nonzero(awake & (times > (pre + standby_clocks) * 1e-6))[0]
        sleep_index = np.nonzero(~awake)[0]
        if not len(wake_index) or not len(sleep_index) or not awake[0]:
            raise MeasureError(f"{name}: no rotation before, during or after the standby")
        first_awake = wake_index[1]     # the first whole rotation after the wake-up edge settles
        before = ratio[0]
        jump = (ratio[first_awake] - before) * 100
        during = ratio[sleep_index[-1]]
        shift = max(abs(during[j] / np.mean(during[1:]) - before[j] / np.mean(before[1:])) for j in range(1, OUTPUTS))
        print(f"standby_{case}_wake_jump_pct = {float(np.max(np.abs(jump))):.6g}")
        print(f"standby_{case}_out0_jump_pct = {float(jump[0]):.6g}")
        print(f"standby_{case}_enabled_shift_pct = {float(shift * 100):.6g}")
        # every rotation near the standby's two edges, every tenth in between
        edges = np.array([pre, pre + standby_clocks]) * 1e-6
        near = np.min(np.abs(times[:, None] - edges[None, :]), axis=1) < EDGE_ROWS_US * 1e-6
        keep = near | (np.arange(len(times)) % 10 == 0)
        for t, p, m, r in zip(times[keep], patterns[keep], means[keep], ratio[keep]):
            rows_out.append([case, f"{t * 1e6:.3f}", int(p), *[f"{x * 1e6:.9f}" for x in m], *[f"{x:.9f}" for x in r]])
    write_csv(args.csv, ["case", "time_us", "en", *[f"iout{j}_ua" for j in range(OUTPUTS)],
                         *[f"ratio{j}" for j in range(OUTPUTS)]], rows_out)


def write_csv(path, header, rows):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"am_model_records: wrote {path} ({len(rows)} rows)", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["aging", "standby"])
    parser.add_argument("--params", required=True, help="model_params.txt of a model bench run")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model"), help="work folder")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--rotations", type=int, default=1000, help="aging: stress rotations")
    parser.add_argument("--hold-max", type=int, default=80, help="aging: longest enable pattern, in clocks")
    parser.add_argument("--standby-ms", type=float, default=10.0, help="standby: output 0 disabled")
    args = parser.parse_args(argv)
    try:
        params = am_model.read_params(args.params)
        if "V_SG_UNIT" not in params or "GM_ID" not in params:
            raise MeasureError(f"{args.params}: no V_SG_UNIT or GM_ID")
        aging(args, params) if args.record == "aging" else standby(args, params)
    except (MeasureError, OSError, ValueError) as error:
        print(f"am_model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
