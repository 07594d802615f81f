#!/usr/bin/env python3
"""am_model: the real-number model against the transistors at one corner."""

# Block runs at the corner set the model's parameters; the model in Icarus and the whole
# circuit in transistors then run func's inputs. err_pct is the largest
# |model - transistors| / transistors of the four outputs' rotation averages, both measured
# on the first rotation after 4.4 us by am_measure.rotation.

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

import am_cases
import am_measure
from am_measure import MeasureError

ROOT = am_cases.ROOT
OUTPUTS = 4
GROUPS = 4
STATES = 4
UNITS = 16
MODEL_SOURCES = ("rtl/am_seq.sv", "model/am_model.sv", "model/am_model_tb.sv")
# func's window: the rotation measured starts at the first rising clock edge after 4.4 us
AFTER = 4.4e-6
STOP = 8.6e-6
MODEL_STEP_NS = 5.0
ICARUS_MINUTES = 5
# supply sweep for the line slopes: the specification's range; temperature sweep: +-15 K
# about the corner, inside -40 to 125 C
VDDA_RANGE = (2.4, 3.6)
TEMP_SPAN = 15.0
TEMP_RANGE = (-40.0, 125.0)
# the reference is taken as started when its sink carries at least this (the start-up leg
# left alone at an operating point can sit in the zero-current state)
IREF_FLOOR = 1e-6
# low-frequency point of the .ac runs
AC_LOW_HZ = 10.0


# ---- block runs ------------------------------------------------------------------------

def control_lines(state):
    """{line: 1 high or 0 low} of the array's control pins in a static state, every group running."""
    lines = {}
    for g in range(GROUPS):
        for j in range(OUTPUTS):
            on = j == (g + state) % OUTPUTS
            lines[f"selb{4 * g + j}"] = 0 if on else 1
            lines[f"selt{4 * g + j}"] = 1 if on else 0
        lines.update({f"run{g}": 1, f"runb{g}": 0, f"pch{g}": 0, f"pchb{g}": 1, f"prkb{g}": 1,
                      f"dmpb{g}": 1, f"dmpt{g}": 0})
    return lines


# the drain-side control lines, which swing to the select rail
SELECT_LINES = ("selb", "selt", "dmpb", "dmpt")

ARRAY_PINS = (["VDDA", "0", "VG", "VGP", "S0", "S1", "S2", "S3", "SD"]
              + [f"selb{n}" for n in range(16)] + [f"dmpb{g}" for g in range(4)]
              + [f"run{g}" for g in range(4)] + [f"runb{g}" for g in range(4)]
              + [f"pch{g}" for g in range(4)] + [f"pchb{g}" for g in range(4)]
              + [f"prkb{g}" for g in range(4)] + [f"selt{n}" for n in range(16)]
              + [f"dmpt{g}" for g in range(4)])


def report(**values):
    """Control lines that print each value as am_NAME = number (print keeps numdgt digits)."""
    lines = []
    for name, expression in values.items():
        lines += [f"let am_{name} = {expression}", f"print am_{name}"]
    return lines


def unit_instance(netlist):
    """The first array unit of a netlist (drawn or not): the array's largest PMOS, gate off the rail."""
    subckts = am_cases.read_subckts(am_cases.read(netlist))
    if "am_array" not in subckts:
        raise MeasureError(f"{netlist}: no subcircuit am_array")
    pmos = [(name, nodes, values) for name, nodes, model, values in subckts["am_array"][1] if model == "sg13_hv_pmos"]
    if not pmos:
        raise MeasureError(f"{netlist}: no PMOS in am_array")
    largest = max(am_cases.size(values, name) for name, _, values in pmos)
    units = [name for name, nodes, values in pmos
             if am_cases.size(values, name) > 0.99 * largest and nodes[1] not in (nodes[2], nodes[3])]
    if not units:
        raise MeasureError(f"{netlist}: no unit in am_array")
    return units[0]


def block_deck(header, netlist, vdda, temp):
    """am_ref into the master, filter, cascodes and array; controls static, set by vctl sources."""
    unit = unit_instance(netlist)
    lines = [
        "* model block runs: am_ref, am_master, am_filtcas, am_dumphold, am_selrail, am_array in static states",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply",
        "vdda VDDA 0 {vdd}",
        "",
        "* am_ref running: PD low, PDB high, each through 10 kohm; IREF through an ammeter",
        "rpd PD 0 10k",
        "rpdb VDDA PDB 10k",
        "xref VDDA 0 PD PDB IREFS VGP VBN VBP am_ref",
        "viref VGM IREFS 0",
        "* small-signal injection into the master for the settling pole",
        "iac VGM 0 dc 0 ac 0",
        "",
        "xm VDDA 0 VBN VGM VGP VC am_master",
        "xf VDDA 0 VGM VG VGP VC S0 S1 S2 S3 OUT0 OUT1 OUT2 OUT3 am_filtcas",
        "xh VDDA 0 VBN VGP VC SD am_dumphold",
        "xr VDDA 0 VGM VC VBN VBP PD PDB VSH GH VR VR am_selrail",
        "xa " + " ".join(ARRAY_PINS) + " am_array",
        "",
        "* outputs into func's diode loads, W/L = 2/1, through a series source and an ammeter",
    ]
    for j in range(OUTPUTS):
        lines += [f"vx{j} OUT{j} X{j} dc 0 ac 0", f"vam{j} X{j} L{j} 0",
                  f"xl{j} L{j} L{j} 0 0 sg13_hv_nmos w=2u l=1u ng=1"]
    lines += ["", "* controls: v(ctl) 1 is the line's high level, 0 is VSS, each line through 2 kohm; the",
              "* drain-side lines' high level is the select rail VSH, the gate-side lines' VDDA"]
    for name, level in control_lines(0).items():
        high = "VSH" if name.startswith(SELECT_LINES) else "VDDA"
        lines += [f"vctl_{name} ctl_{name} 0 dc {level}",
                  f"b{name} drv_{name} 0 v = v({high}) * v(ctl_{name})",
                  f"r{name} drv_{name} {name} 2k"]
    saves = (["i(viref)", "v(VDDA)", "v(VG)", "v(VGM)"] + [f"i(vam{j})" for j in range(OUTPUTS)]
             + [f"v(OUT{j})" for j in range(OUTPUTS)]
             + [f"@n.xa.{unit}.nsg13_hv_pmos[gm]", f"@n.xa.{unit}.nsg13_hv_pmos[ids]", "@n.xl0.nsg13_hv_nmos[gm]"])
    control = [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves)]

    # one operating point per state
    previous = control_lines(0)
    for state in range(STATES):
        now = control_lines(state)
        control += [f"alter vctl_{name} dc = {level}" for name, level in now.items() if previous[name] != level]
        previous = now
        control += ["op"]
        control += report(**{f"state{state}_iout{j}": f"i(vam{j})" for j in range(OUTPUTS)},
                          **{f"state{state}_iref": "i(viref)"})
        if state == 0:
            control += report(vsg_unit="v(VDDA) - v(VG)", gm_unit=f"@n.xa.{unit}.nsg13_hv_pmos[gm]",
                              id_unit=f"@n.xa.{unit}.nsg13_hv_pmos[ids]", gm_load="@n.xl0.nsg13_hv_nmos[gm]",
                              vout0="v(OUT0)", vdda="v(VDDA)")

    # settling pole and output resistance, in the last state
    control += [
        "alter @iac[acmag] = 1e-9",
        f"ac dec 20 {AC_LOW_HZ:g} 1e9",
        "let gain = mag(i(vam0)) / mag(i(vam0)[0])",
        "meas ac f_pole when gain = 0.7071068 fall = 1",
        *report(f_pole="f_pole"),
        "alter @iac[acmag] = 0",
        "alter @vx0[acmag] = 1",
        f"ac lin 1 {AC_LOW_HZ:g} {AC_LOW_HZ:g}",
        *report(g_out="mag(i(vam0))"),
        "alter @vx0[acmag] = 0",
    ]

    # supply and temperature sweeps in state 0
    control += [f"alter vctl_{name} dc = {level}" for name, level in control_lines(0).items()
                if previous[name] != level]
    low, high = VDDA_RANGE
    control += [
        f"dc vdda {low:g} {high:g} 0.05",
        "wrdata line.txt i(viref) i(vam0) i(vam1) i(vam2) i(vam3)",
    ]
    cold, hot = max(TEMP_RANGE[0], temp - TEMP_SPAN), min(TEMP_RANGE[1], temp + TEMP_SPAN)
    control += [
        f"alter vdda dc = {vdda:g}",
        f"dc temp {cold:g} {hot:g} 5",
        "wrdata temp.txt i(viref) i(vam0) i(vam1) i(vam2) i(vam3)",
        "echo am_model: finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines + [""] + control)


def run_ngspice(folder, name, text):
    """Run a block deck; any error line, a missed convergence, a missing end mark or a non-zero
    exit fails."""
    return am_cases.run(folder, name, text, tool="am_model", failed=am_cases.FAILED_RUN + "|no convergence")


BLOCK_VALUES = ([f"state{s}_iout{j}" for s in range(STATES) for j in range(OUTPUTS)]
                + [f"state{s}_iref" for s in range(STATES)]
                + ["vsg_unit", "gm_unit", "id_unit", "gm_load", "vout0", "vdda", "f_pole", "g_out"])


def block_values(log):
    """The 'am_NAME = VALUE' lines of a block run's log; each must be there once, finite."""
    found = {}
    for name, value in re.findall(r"^am_(\w+) = (\S+)\s*$", log, re.M):
        if name in found:
            raise MeasureError(f"block run: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"block run: {name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise MeasureError(f"block run: {name} is not finite")
        found[name] = number
    missing = [name for name in BLOCK_VALUES if name not in found]
    if missing:
        raise MeasureError(f"block run: no {', '.join(missing)}")
    return found


def load_sweep(path):
    """A wrdata file of a .dc sweep: its first column is the swept value."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or len(rows) < 3:
        raise MeasureError(f"{path}: no sweep")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path}: not a number in the sweep")
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: garbled sweep")
    names = ["sweep"] + [name.lower() for name in header[1:]]
    return {name: data[:, column] for column, name in enumerate(names)}


def slope(x, y, at):
    """Relative slope (1/unit of x) of y at x = at: a straight-line fit over the sweep, over y(at)."""
    if len(x) < 3 or np.ptp(x) <= 0:
        raise MeasureError("a slope needs three or more distinct points")
    if np.any(y <= IREF_FLOOR / 10):
        raise MeasureError("a current in the sweep is near zero: the reference did not start")
    fit = np.polyfit(x, y, 1)
    return float(fit[0] / np.polyval(fit, at))


def decompose(table):
    """Group shares and output path errors of a table I[g][j] (group g feeding output j).

    I[g][j] = mean (1 + share_g) (1 + path_j) + residual; shares and paths each average to zero.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (GROUPS, OUTPUTS) or np.any(table <= 0):
        raise MeasureError("the state table needs sixteen positive currents")
    mean = table.mean()
    ratio = table / mean
    share = ratio.mean(axis=1) - 1
    path = ratio.mean(axis=0) - 1
    residual = ratio - np.outer(1 + share, 1 + path)
    return float(mean), share, path, float(np.max(np.abs(residual)))


def parameters(values, line_wave, temp_wave, vdda, temp):
    """Model parameters from a block run's printed values and its two sweeps."""
    # group g feeds output (g + k) mod 4 in state k; gain per the state's own IREF
    table = np.zeros((GROUPS, OUTPUTS))
    irefs = [values[f"state{s}_iref"] for s in range(STATES)]
    if min(irefs) < IREF_FLOOR:
        raise MeasureError(f"IREF {min(irefs):.3g} A: the reference did not start")
    for s in range(STATES):
        for g in range(GROUPS):
            j = (g + s) % OUTPUTS
            table[g, j] = values[f"state{s}_iout{j}"] / irefs[s]
    gain, share, path, residual = decompose(table)

    # supply and temperature slopes: IREF, and the path's gain (outputs over IREF)
    x, iref = line_wave["sweep"], line_wave["i(viref)"]
    outputs = sum(line_wave[f"i(vam{j})"] for j in range(OUTPUTS))
    line, gain_line = slope(x, iref, vdda), slope(x, outputs / iref, vdda)
    x, iref = temp_wave["sweep"], temp_wave["i(viref)"]
    outputs = sum(temp_wave[f"i(vam{j})"] for j in range(OUTPUTS))
    tc, gain_tc = slope(x, iref, temp), slope(x, outputs / iref, temp)

    # output cascode and load: g_out = 1 / (R_OUT + 1/gm_load) at AC_LOW_HZ
    i_out0 = values["state0_iout0"]
    r_load = 1.0 / values["gm_load"]
    if values["g_out"] <= 0 or 1.0 / values["g_out"] <= r_load:
        raise MeasureError("output conductance: no cascode resistance left over the load's")
    r_out = 1.0 / values["g_out"] - r_load
    if values["f_pole"] <= 0:
        raise MeasureError("no settling pole")
    params = {
        "IREF0": float(np.mean(irefs)),
        "VDDA0": vdda,
        "T0": temp,
        "LINE": line,
        "TC": tc,
        "GAIN": gain,
        "GAIN_LINE": gain_line,
        "GAIN_TC": gain_tc,
        "GM_ID": values["gm_unit"] / abs(values["id_unit"]),
        "V_EARLY": i_out0 * r_out,
        "V_OUT0": values["vout0"],
        "I_OUT0": i_out0,
        # square law: V_ov = 2 I / gm
        "V_T_LOAD": values["vout0"] - 2 * i_out0 / values["gm_load"],
        "T_SETTLE": 1.0 / (2 * math.pi * values["f_pole"]),
        # not read by the model: the unit's source-gate voltage, the stress of the aging record
        "V_SG_UNIT": values["vsg_unit"],
    }
    for i in range(UNITS):
        params[f"SHARE{i}"] = float(share[i % GROUPS])
    for j in range(OUTPUTS):
        params[f"PATH{j}"] = float(path[j])
    context = {"residual": residual, "vsg_unit": values["vsg_unit"], "r_out": r_out}
    return params, context


def block_runs(folder, header, netlist, vdda, temp):
    log = run_ngspice(folder, "blocks", block_deck(header, netlist, vdda, temp))
    values = block_values(log)
    line_wave = load_sweep(os.path.join(folder, "line.txt"))
    temp_wave = load_sweep(os.path.join(folder, "temp.txt"))
    return parameters(values, line_wave, temp_wave, vdda, temp)


# ---- the model in Icarus ---------------------------------------------------------------

def plusargs(params):
    return [f"+am_{name}={value:.9g}" for name, value in params.items()]


def compile_model(folder, sources=MODEL_SOURCES, top="am_model_tb"):
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, f"{top}.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", binary]
                          + [os.path.join(ROOT, source) for source in sources],
                          capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(binary):
        raise MeasureError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    return binary


def run_vvp(folder, binary, args, mark):
    """Run a compiled bench; a non-zero exit or a missing end mark fails."""
    try:
        done = subprocess.run(["vvp", "-n", binary, *args], cwd=folder, capture_output=True, text=True,
                              timeout=ICARUS_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError("vvp ran out of time")
    log = done.stdout + done.stderr
    with open(os.path.join(folder, os.path.basename(binary) + ".log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or mark not in log:
        raise MeasureError(f"vvp failed ({done.returncode}): {log.strip()[-300:]}")
    return log


def model_run(folder, params, vdda, temp):
    binary = compile_model(folder)
    wave = os.path.join(folder, "model_wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    run_vvp(folder, binary, plusargs(params) + [f"+vdda={vdda:g}", f"+temp={temp:g}", f"+stop_ns={STOP * 1e9:g}",
                                                f"+step_ns={MODEL_STEP_NS:g}", "+wave=model_wave.txt"],
            "am_model_tb: finished")
    return am_measure.load(wave)


# ---- the transistors: func's deck ------------------------------------------------------

FUNC_CONTROL = "\n".join([
    "* units join at 2.5 us; the rotation measured starts at 4.5 us, as func; the rotation",
    "* averages at ngspice's own truncation tolerance, as am_cases.XTRTOL",
    am_cases.XTRTOL,
    f"tran 20n {STOP:.6g} {AFTER:.6g}",
    *[f"let iout{j} = vout{j}#branch" for j in range(OUTPUTS)],
    "set wr_singlescale",
    "set wr_vecnames",
    "wrdata wave.txt clk " + " ".join(f"iout{j}" for j in range(OUTPUTS)),
])


def transistor_run(folder):
    body = "\n".join(["* supplies", am_cases.SUPPLIES, "", "* all outputs enabled, rotation running",
                      am_cases.params(**am_cases.RUNNING)])
    am_cases.run(folder, "func", am_cases.deck("model: func's rotation in transistors", body, FUNC_CONTROL))
    return am_measure.load(os.path.join(folder, "wave.txt"))


# ---- agreement -----------------------------------------------------------------------

def rotation_averages(waves, after=AFTER):
    _, means = am_measure.rotation(waves, after)
    return means.mean(axis=0)


def error_pct(model, transistors):
    """Largest |model - transistors| / transistors over the outputs, in %."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != (OUTPUTS,) or transistors.shape != (OUTPUTS,):
        raise MeasureError(f"agreement needs {OUTPUTS} currents from each side")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("a current is not finite")
    if np.any(transistors <= 0):
        raise MeasureError("a transistor output carries no current")
    return float(np.max(np.abs(model - transistors) / transistors) * 100)


def write_params(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")


def read_params(path):
    """A parameter file of write_params: NAME VALUE lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                name, value = fields
                params[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not NAME VALUE")
    if "IREF0" not in params:
        raise MeasureError(f"{path}: no IREF0")
    return params


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise MeasureError(f"{', '.join(missing)} must be set")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        vdda, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
        params, context = block_runs(os.path.join(folder, "blocks"), env["SIGNOFF_HEADER"],
                                     env["SIGNOFF_NETLIST"], vdda, temp)
        write_params(os.path.join(folder, "model_params.txt"), params)
        for name in ("IREF0", "LINE", "TC", "GAIN", "GAIN_LINE", "GAIN_TC", "GM_ID", "V_EARLY", "T_SETTLE"):
            print(f"am_model: {name} = {params[name]:.6g}", file=sys.stderr)
        model = rotation_averages(model_run(os.path.join(folder, "model"), params, vdda, temp))
        transistors = rotation_averages(transistor_run(os.path.join(folder, "func")))
        err = error_pct(model, transistors)
    except (MeasureError, OSError, ValueError) as error:
        print(f"am_model: {error}", file=sys.stderr)
        return 1
    print(f"err_pct = {err:.6g}")
    for j in range(OUTPUTS):
        print(f"iout{j}_model_ua = {model[j] * 1e6:.6g}")
        print(f"iout{j}_tran_ua = {transistors[j] * 1e6:.6g}")
    print(f"iref_ua = {params['IREF0'] * 1e6:.6g}")
    print(f"gain = {params['GAIN']:.6g}")
    print(f"line_pct_per_v = {params['LINE'] * 100:.6g}")
    print(f"tc_ppm_per_k = {params['TC'] * 1e6:.6g}")
    print(f"gm_id_per_v = {params['GM_ID']:.6g}")
    print(f"v_early_v = {params['V_EARLY']:.6g}")
    print(f"t_settle_us = {params['T_SETTLE'] * 1e6:.6g}")
    print(f"share_spread_pct = {(max(params[f'SHARE{i}'] for i in range(UNITS)) - min(params[f'SHARE{i}'] for i in range(UNITS))) * 100:.6g}")
    print(f"path_spread_pct = {(max(params[f'PATH{j}'] for j in range(OUTPUTS)) - min(params[f'PATH{j}'] for j in range(OUTPUTS))) * 100:.6g}")
    print(f"table_residual_pct = {context['residual'] * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
