"""am_icarus: compile and run a sequencer bench in Icarus, print its figure."""
import argparse
import os
import re
import subprocess
import sys

# bench name: (top module, sources, figure)
# The sequencer's bench judges the selects, not the model's currents, so the model refreshes its
# currents once a microsecond there (it refreshes on every select edge as well), not every 10 ns.
PLUSARGS = {"seq": ["+am_T_STEP_NS=1000"]}
BENCHES = {
    "seq": ("am_seq_tb", ["tests/seq/am_seq_tb.sv", "model/am_model.sv", "rtl/am_seq.sv"], "failures"),
    "seq_reset": ("am_seq_reset_tb", ["tests/seq/am_seq_reset_tb.sv", "rtl/am_seq.sv"], "unknowns"),
}


class BenchError(Exception):
    pass


def figure(log, top, name):
    """The one 'name = N' line of a finished run, N a whole number; the run must end with
    its end mark."""
    lines = log.splitlines()
    if f"{top}: end" not in (line.strip() for line in lines):
        raise BenchError(f"{top}: no end mark, the run did not finish")
    values = [m.group(1) for line in lines
              if (m := re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", line))]
    if len(values) != 1:
        raise BenchError(f"{top}: {len(values)} lines '{name} = ...', expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{top}: '{name} = {values[0]}' is not a count")
    return int(values[0])


def run(bench, work):
    top, sources, name = BENCHES[bench]
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, f"{top}.vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", vvp] + sources,
                          capture_output=True, text=True)
    if comp.returncode != 0:
        sys.stderr.write(comp.stdout + comp.stderr)
        raise BenchError(f"{top}: compile failed")
    sim = subprocess.run(["vvp", "-n", vvp] + PLUSARGS.get(bench, []), capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    with open(os.path.join(work, f"{bench}.log"), "w") as f:
        f.write(log)
    if sim.returncode != 0:
        sys.stderr.write(log[-4000:])
        raise BenchError(f"{top}: vvp exited with {sim.returncode}")
    for line in log.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    return name, figure(log, top, name)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--work", help="run folder (default $SIGNOFF_DIR or build/seq)")
    args = ap.parse_args()
    work = args.work or os.environ.get("SIGNOFF_DIR") or os.path.join("build", "seq")
    try:
        name, value = run(args.bench, work)
    except BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
