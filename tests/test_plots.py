"""Tests of the datasheet plots' reading functions."""

import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import plots  # noqa: E402
from plots import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def place(run, bench, corner, name, source=None, text=None):
    """Put a file where a run folder holds it: RUN/spec/BENCH/CORNER/NAME."""
    folder = os.path.join(run, "spec", bench, corner)
    os.makedirs(os.path.dirname(os.path.join(folder, name)), exist_ok=True)
    if source:
        shutil.copy(source, os.path.join(folder, name))
    else:
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


class Folder(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.run)


class Columns(unittest.TestCase):
    def test_known_sweep(self):
        print("plots: a sweep table with known columns")
        table = plots.read_columns(case("plots_sweep_vdda.txt"), "v-sweep")
        self.assertEqual(list(table["v-sweep"]), [2.4, 3.0, 3.6])
        self.assertAlmostEqual(table["iout3"][1], 5.13e-6, places=15)
        self.assertAlmostEqual(table["ivdda"][2], 46e-6, places=15)

    def test_missing_fails(self):
        with self.assertRaises(MeasureError):
            plots.read_columns(case("no_such_sweep.txt"), "v-sweep")

    def test_garbled_fails(self):
        print("plots: a short row fails")
        with self.assertRaises(MeasureError):
            plots.read_columns(case("plots_sweep_garbled.txt"), "v-sweep")

    def test_wrong_scale_fails(self):
        print("plots: a temperature table read as a VDDA table fails")
        with self.assertRaises(MeasureError):
            plots.read_columns(case("plots_sweep_temp.txt"), "v-sweep")


class Figures(unittest.TestCase):
    def test_known_figures(self):
        print("plots: printed figures")
        figures = plots.read_figures(case("plots_post.log"), ["state_dev_pct", "rot_dev_pct"])
        self.assertEqual(figures, {"state_dev_pct": 0.323315, "rot_dev_pct": 0.0207616})

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            plots.read_figures(case("no_such_post.log"), ["state_dev_pct"])

    def test_garbled_value_fails(self):
        print("plots: a garbled figure fails")
        with self.assertRaises(MeasureError):
            plots.read_figures(case("plots_post_garbled.log"), ["rot_dev_pct"])

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            plots.read_figures(case("plots_post.log"), ["state_dev_pct", "vg_pp_mv"])


class Sweep(Folder):
    def fill(self, corners):
        for corner in corners:
            place(self.run, "sweep", corner, "sweep_vdda.txt", case("plots_sweep_vdda.txt"))
            place(self.run, "sweep", corner, "sweep_temp.txt", case("plots_sweep_temp.txt"))

    def test_three_corners(self):
        print("plots: sweep at the three corners")
        self.fill(plots.CORNERS)
        data = plots.sweep_data(self.run)
        self.assertEqual(sorted(data), sorted(plots.CORNERS))
        vdda, temp = data["slow"]
        self.assertAlmostEqual(temp["iout0"][-1], 6.3e-6, places=15)
        self.assertAlmostEqual(vdda["v-sweep"][0], 2.4)

    def test_missing_corner_fails(self):
        self.fill(("tt", "fast"))
        with self.assertRaises(MeasureError):
            plots.sweep_data(self.run)


class Mismatch(Folder):
    def test_samples_in_order(self):
        print("plots: mismatch samples read by number, not by name order")
        values = {1: (0.30, 0.020), 2: (0.50, 0.040), 10: (0.10, 0.010)}
        for number in range(1, 11):
            state, rotation = values.get(number, (0.2, 0.015))
            place(self.run, "mc", f"tt_sample_{number}", "post.log",
                  text=f"state_dev_pct = {state}\nrot_dev_pct = {rotation}\n")
        state, rotation = plots.mc_samples(self.run)
        self.assertEqual(len(state), 10)
        self.assertEqual(state[0], 0.30)
        self.assertEqual(state[1], 0.50)
        self.assertEqual(state[9], 0.10)
        self.assertEqual(rotation[9], 0.010)

    def test_missing_post_fails(self):
        print("plots: a sample without its figures fails")
        place(self.run, "mc", "tt_sample_1", "post.log", source=case("plots_post.log"))
        place(self.run, "mc", "tt_sample_2", "run.log", text="running\n")
        with self.assertRaises(MeasureError):
            plots.mc_samples(self.run)

    def test_gap_fails(self):
        place(self.run, "mc", "tt_sample_1", "post.log", source=case("plots_post.log"))
        place(self.run, "mc", "tt_sample_3", "post.log", source=case("plots_post.log"))
        with self.assertRaises(MeasureError):
            plots.mc_samples(self.run)

    def test_garbled_sample_fails(self):
        place(self.run, "mc", "tt_sample_1", "post.log", source=case("plots_post.log"))
        place(self.run, "mc", "tt_sample_2", "post.log", source=case("plots_post_garbled.log"))
        with self.assertRaises(MeasureError):
            plots.mc_samples(self.run)

    def test_three_sigma(self):
        print("plots: mean plus three sigma")
        self.assertAlmostEqual(plots.three_sigma(np.array([1.0, 2.0, 3.0])), 5.0)


class Aging(Folder):
    def test_known_corners(self):
        print("plots: aging drifts at the three corners")
        for corner in plots.CORNERS:
            place(self.run, "aging", corner, "command.log", source=case("plots_aging.log"))
        figures = plots.aging_figures(self.run)
        self.assertEqual(figures["tt"]["drift_pct"], 0.0980892)
        self.assertEqual(figures["fast"]["frozen_drift_analog_pct"], 3.28128)

    def test_missing_corner_fails(self):
        for corner in ("tt", "slow"):
            place(self.run, "aging", corner, "command.log", source=case("plots_aging.log"))
        with self.assertRaises(MeasureError):
            plots.aging_figures(self.run)

    def test_unfinished_log_fails(self):
        for corner in plots.CORNERS:
            place(self.run, "aging", corner, "command.log", text="am_cases: running stress_rotating\n")
        with self.assertRaises(MeasureError):
            plots.aging_figures(self.run)


class Handover(Folder):
    """A clock edge at 4.5 us; one group's select line falls (joins OUT0), another's rises."""

    def wave(self, joining, leaving, high=1.95, vdda=3.3, complements=True):
        time = np.linspace(4.0e-6, 4.6e-6, 6001)
        clock = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.2)
        columns = {"time": time, "clk": clock, "vdda": np.full_like(time, vdda),
                   "iout0": 5e-6 + 1e-7 * ((time > 4.5e-6) & (time < 4.51e-6))}
        for group in range(4):
            name = f"selb{4 * group}"
            if group == joining:
                columns[name] = np.where(time < 4.501e-6, high, 0.0)
            elif group == leaving:
                columns[name] = np.where(time < 4.509e-6, 0.0, high)
            else:
                columns[name] = np.full_like(time, high)
            if complements:
                columns[f"selt{4 * group}"] = high - columns[name]
        os.makedirs(os.path.join(self.run, "spec", "func", "tt"))
        write_wave(os.path.join(self.run, "spec", "func", "tt", "wave.txt"), columns)

    def test_groups_in_both_orders(self):
        print("plots: the joining and the leaving group, either way round")
        for joining, leaving in ((1, 2), (2, 1)):
            self.wave(joining, leaving)
            found = plots.handover(self.run)
            self.assertAlmostEqual(found["edge"], 4.5e-6, delta=1e-10)
            self.assertEqual(found["joining"][0], f"selb{4 * joining}")
            self.assertEqual(found["leaving"][0], f"selb{4 * leaving}")
            self.assertAlmostEqual(found["time"][0], -plots.BEFORE_EDGE, delta=1e-10)
            shutil.rmtree(os.path.join(self.run, "spec"))

    def test_select_rail_below_half_supply(self):
        print("plots: select pairs on a 1.1 V rail at 2.4 V are found, with their complements")
        self.wave(3, 0, high=1.1, vdda=2.4)
        found = plots.handover(self.run)
        self.assertEqual(found["joining"][0], "selb12")
        self.assertEqual(found["leaving"][0], "selb0")
        self.assertAlmostEqual(float(found["joining"][2][-1]), 1.1, places=6)
        self.assertAlmostEqual(float(found["leaving"][2][-1]), 0.0, places=6)

    def test_missing_complement_fails(self):
        print("plots: a func wave without the SELT lines fails")
        self.wave(1, 2, complements=False)
        with self.assertRaises(MeasureError):
            plots.handover(self.run)

    def test_no_handover_fails(self):
        print("plots: an edge with no handover at OUT0 fails")
        self.wave(None, None)
        with self.assertRaises(MeasureError):
            plots.handover(self.run)

    def test_missing_wave_fails(self):
        with self.assertRaises(MeasureError):
            plots.handover(self.run)

    def test_garbled_wave_fails(self):
        place(self.run, "func", "tt", "wave.txt", source=case("garbled_wave.txt"))
        with self.assertRaises(MeasureError):
            plots.handover(self.run)


class Start(Folder):
    def test_settle_time(self):
        print("plots: start-up settles when the last output enters the 1% band")
        time = np.linspace(0, plots.PD_RELEASE + 51e-6, 6601)
        release = plots.PD_RELEASE
        columns = {"time": time}
        for j, delay in enumerate((2e-6, 3e-6, 5e-6, 4e-6)):
            columns[f"iout{j}"] = np.where(time < release + delay, 1e-6, 5e-6)
        os.makedirs(os.path.join(self.run, "spec", "start", "tt", "pd_release"))
        write_wave(os.path.join(self.run, "spec", "start", "tt", "pd_release", "pd_release.txt"), columns)
        _, currents, final, settle = plots.start_up(self.run)
        self.assertEqual(len(currents), 4)
        self.assertAlmostEqual(final[2], 5e-6, places=12)
        self.assertAlmostEqual(settle, 5e-6, delta=2e-8)

    def test_dead_output_fails(self):
        time = np.linspace(0, plots.PD_RELEASE + 51e-6, 661)
        columns = {"time": time, "iout0": np.full_like(time, 5e-6), "iout1": np.zeros_like(time),
                   "iout2": np.full_like(time, 5e-6), "iout3": np.full_like(time, 5e-6)}
        os.makedirs(os.path.join(self.run, "spec", "start", "tt", "pd_release"))
        write_wave(os.path.join(self.run, "spec", "start", "tt", "pd_release", "pd_release.txt"), columns)
        with self.assertRaises(MeasureError):
            plots.start_up(self.run)

    def test_missing_fails(self):
        with self.assertRaises(MeasureError):
            plots.start_up(self.run)

    def test_garbled_fails(self):
        place(self.run, "start", "tt", "pd_release/pd_release.txt", source=case("garbled_wave.txt"))
        with self.assertRaises(MeasureError):
            plots.start_up(self.run)


class Command(Folder):
    def test_missing_input_draws_nothing(self):
        print("plots: a missing input fails and leaves no picture")
        out = tempfile.mkdtemp()
        try:
            for corner in plots.CORNERS:
                place(self.run, "aging", corner, "command.log", source=case("plots_aging.log"))
            status = plots.main([self.run, "--out", out, "--only", "aging", "mc"])
            self.assertNotEqual(status, 0)
            self.assertEqual(os.listdir(out), [])
        finally:
            shutil.rmtree(out)


if __name__ == "__main__":
    unittest.main()
