"""Tests of the Makefile: every target that simulates builds the layouts and the RTL first."""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))

# targets that run signoff sim, signoff run or a tool that calls them on the whole circuit
TARGETS = ["sim", "mc", "aged", "sweep", "crossings", "overlap", "check",
           "model-check", "model-aging", "model-standby"]

# dry-run lines that give a target away as a simulation of the whole circuit
SIMULATES = re.compile(r"\bsignoff (sim|run)\b|\bngspice\b|tools/(crossings|overlap)\.py")

# the drawn blocks, whose extracted netlists every whole-circuit bench reads
DRAWN = ("am_array", "am_lsel", "am_lpark", "am_pdclamp", "am_selrail")


def draws_all(dry_run):
    return all(re.search(rf"^klayout\s.*\blayout/{name}\.py\b", dry_run, re.M) for name in DRAWN)


# the two builds that every simulation reads, as make -n prints them
STEPS = {
    "layout": draws_all,
    "rtl": lambda dry_run: re.search(r"^iverilog\s", dry_run, re.M) is not None,
}


def missing_steps(dry_run):
    """Names of the builds absent from a dry run's text, in STEPS's order."""
    return [name for name, found in STEPS.items() if not found(dry_run)]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on PATH: the Makefile cannot be checked")
    return path


def clean_copy(dest):
    """The tracked files of the tree, as they stand on disk, in dest: no build/ folder."""
    listed = subprocess.run([tool("git"), "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    if listed.returncode != 0 or not listed.stdout:
        raise AssertionError(f"git ls-files failed: {listed.stderr.strip()}")
    for name in listed.stdout.split("\0"):
        source = os.path.join(ROOT, name)
        if not name or not os.path.lexists(source):
            continue
        target = os.path.join(dest, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
    if not os.path.isfile(os.path.join(dest, "Makefile")):
        raise AssertionError("the copy holds no Makefile")
    if os.path.exists(os.path.join(dest, "build")):
        raise AssertionError("the copy holds a build folder")


def dry_run(folder, target):
    """make -n TARGET in folder, from an environment without a calling make's flags."""
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}
    done = subprocess.run([tool("make"), "-n", "--no-print-directory", target], cwd=folder, env=env,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError(f"make -n {target} failed: {done.stderr.strip()[:300]}")
    return done.stdout


def edit_makefile(folder, old, new):
    path = os.path.join(folder, "Makefile")
    with open(path) as handle:
        text = handle.read()
    if text.count(old) != 1:
        raise AssertionError(f"the Makefile holds {text.count(old)} copies of {old!r}")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))


class CleanTree(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.folder = self.tmp.name
        clean_copy(self.folder)

    def tearDown(self):
        self.tmp.cleanup()

    def test_targets_build_layout_and_rtl(self):
        print("make -n: every target that simulates draws the layout and builds the RTL")
        for target in TARGETS:
            with self.subTest(target=target):
                self.assertEqual(missing_steps(dry_run(self.folder, target)), [], target)

    def test_every_simulating_target_is_listed(self):
        print("make -n: every phony target whose dry run simulates the whole circuit is checked")
        with open(os.path.join(self.folder, "Makefile")) as handle:
            phony = [line.split(":", 1)[1].split() for line in handle if line.startswith(".PHONY:")]
        targets = [target for line in phony for target in line]
        self.assertIn("sim", targets)
        simulating = [target for target in targets if SIMULATES.search(dry_run(self.folder, target))]
        self.assertEqual(sorted(set(simulating) - set(TARGETS)), [])
        self.assertEqual(sorted(set(TARGETS) - set(simulating)), [])

    def test_lost_layout_is_caught(self):
        print("make -n: sim without the layout misses the layout step")
        edit_makefile(self.folder, "sim: rtl layout\n", "sim: rtl\n")
        self.assertEqual(missing_steps(dry_run(self.folder, "sim")), ["layout"])

    def test_lost_rtl_is_caught(self):
        print("make -n: model-aging through a model-check without rtl misses the RTL build")
        edit_makefile(self.folder, "model-check: rtl layout\n", "model-check: layout\n")
        self.assertEqual(missing_steps(dry_run(self.folder, "model-aging")), ["rtl"])

    def test_unknown_target_fails(self):
        with self.assertRaises(AssertionError):
            dry_run(self.folder, "nosuchtarget")


LAYOUTS = "".join(f"klayout -zz -r layout/{name}.py\n" for name in DRAWN)


class MissingSteps(unittest.TestCase):
    def test_known_answers(self):
        both = "mkdir -p build/rtl/\niverilog -g2012 -o x.vvp a.sv\n" + LAYOUTS + "signoff sim c func\n"
        self.assertEqual(missing_steps(both), [])
        self.assertEqual(missing_steps(""), ["layout", "rtl"])
        self.assertEqual(missing_steps("iverilog -o x.vvp a.sv\n"), ["layout"])
        self.assertEqual(missing_steps(LAYOUTS), ["rtl"])

    def test_one_block_missing_is_caught(self):
        print("missing_steps: a dry run that draws every block but am_lpark misses the layout step")
        partial = LAYOUTS.replace("klayout -zz -r layout/am_lpark.py\n", "")
        self.assertEqual(missing_steps(partial + "iverilog -o x a.sv\n"), ["layout"])

    def test_drawn_list_is_the_makefile_s(self):
        print("Makefile: DRAWN lists the blocks that this test looks for")
        with open(os.path.join(ROOT, "Makefile")) as handle:
            found = re.search(r"^DRAWN := (.*)$", handle.read(), re.M)
        self.assertIsNotNone(found, "the Makefile has no DRAWN line")
        self.assertEqual(sorted(found.group(1).split()), sorted(DRAWN))

    def test_other_script_or_mention_is_not_the_step(self):
        print("missing_steps: the picture's script or a mention inside another command is not a build")
        self.assertEqual(missing_steps("klayout -zz -r layout/plot.py\niverilog -o x a.sv\n"), ["layout"])
        self.assertEqual(missing_steps("echo klayout -zz -r layout/am_array.py; echo iverilog\n"),
                         ["layout", "rtl"])


if __name__ == "__main__":
    unittest.main()
