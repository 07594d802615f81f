"""Tests of am_model: agreement figure, block-run parameters, and the model in Icarus."""

import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import am_measure  # noqa: E402
import am_model  # noqa: E402
import am_model_records  # noqa: E402
from am_measure import MeasureError  # noqa: E402

BLOCKS = os.path.join(HERE, "cases", "model_blocks.log")
GARBLED = os.path.join(HERE, "cases", "garbled_wave.txt")


def write_sweep(path, x, columns):
    """A .dc sweep in wrdata's layout with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write("v-sweep " + " ".join(columns) + "\n")
        for n, value in enumerate(x):
            handle.write(f"{value:.8e} " + " ".join(f"{columns[name][n]:.10e}" for name in columns) + "\n")


class Agreement(unittest.TestCase):
    def test_equal(self):
        print("agreement: equal currents give 0%")
        self.assertEqual(am_model.error_pct([5e-6] * 4, [5e-6] * 4), 0.0)

    def test_factor_of_two(self):
        print("agreement: a model at twice the transistors gives 100%, at half 50%")
        self.assertAlmostEqual(am_model.error_pct([10e-6] * 4, [5e-6] * 4), 100.0, places=9)
        self.assertAlmostEqual(am_model.error_pct([2.5e-6] * 4, [5e-6] * 4), 50.0, places=9)

    def test_worst_in_both_orders(self):
        print("agreement: the worst output wins wherever it stands, over or under")
        transistors = [5e-6, 5e-6, 5e-6, 5e-6]
        self.assertAlmostEqual(am_model.error_pct([5.05e-6, 5.15e-6, 5e-6, 5e-6], transistors), 3.0, places=9)
        self.assertAlmostEqual(am_model.error_pct([5.15e-6, 5.05e-6, 5e-6, 5e-6], transistors), 3.0, places=9)
        self.assertAlmostEqual(am_model.error_pct([5e-6, 5e-6, 4.9e-6, 4.85e-6], transistors), 3.0, places=9)
        self.assertAlmostEqual(am_model.error_pct([5e-6, 5e-6, 4.85e-6, 4.9e-6], transistors), 3.0, places=9)

    def test_relative_to_transistors(self):
        print("agreement: the transistors are the reference")
        self.assertAlmostEqual(am_model.error_pct([4e-6, 1, 1, 1], [5e-6, 1, 1, 1]), 20.0, places=9)

    def test_bad_inputs(self):
        print("agreement: a dead output, a missing output or a nan fails")
        with self.assertRaises(MeasureError):
            am_model.error_pct([5e-6] * 4, [5e-6, 5e-6, 0.0, 5e-6])
        with self.assertRaises(MeasureError):
            am_model.error_pct([5e-6] * 4, [5e-6, 5e-6, -5e-6, 5e-6])
        with self.assertRaises(MeasureError):
            am_model.error_pct([5e-6] * 3, [5e-6] * 4)
        with self.assertRaises(MeasureError):
            am_model.error_pct([5e-6, math.nan, 5e-6, 5e-6], [5e-6] * 4)


class BlockRun(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        with open(BLOCKS) as handle:
            self.log = handle.read()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def sweeps(self, line=0.002, tc=0.0025, gain=1.02):
        # IREF = 5 uA (1 + line (V - 3.3)) and (1 + tc (T - 27)); the outputs at gain x IREF / 4 each
        volts = np.arange(2.4, 3.61, 0.05)
        iref = 5e-6 * (1 + line * (volts - 3.3))
        columns = {"i(viref)": iref, **{f"i(vam{j})": gain * iref / 4 for j in range(4)}}
        write_sweep(os.path.join(self.folder, "line.txt"), volts, columns)
        kelvin = np.arange(12.0, 42.1, 5)
        iref = 5e-6 * (1 + tc * (kelvin - 27))
        columns = {"i(viref)": iref, **{f"i(vam{j})": gain * iref / 4 for j in range(4)}}
        write_sweep(os.path.join(self.folder, "temp.txt"), kelvin, columns)
        return (am_model.load_sweep(os.path.join(self.folder, "line.txt")),
                am_model.load_sweep(os.path.join(self.folder, "temp.txt")))

    def test_known_parameters(self):
        print("block run: shares, paths, gain, slopes, early voltage and pole of a known run")
        values = am_model.block_values(self.log)
        line, temp = self.sweeps()
        params, context = am_model.parameters(values, line, temp, 3.3, 27)
        # group 2 at +1% and output 1 at -0.5%, each against the mean of its kind
        self.assertAlmostEqual(params["SHARE2"], 1.01 / 1.0025 - 1, places=9)
        self.assertAlmostEqual(params["SHARE6"], 1.01 / 1.0025 - 1, places=9)
        self.assertAlmostEqual(params["SHARE0"], 1 / 1.0025 - 1, places=9)
        self.assertAlmostEqual(params["PATH1"], 0.995 / 0.99875 - 1, places=9)
        self.assertAlmostEqual(params["PATH3"], 1 / 0.99875 - 1, places=9)
        self.assertAlmostEqual(params["GAIN"], 1.02 * 1.0025 * 0.99875, places=9)
        self.assertAlmostEqual(context["residual"], 0.0, places=9)
        self.assertAlmostEqual(params["IREF0"], 5e-6, places=15)
        self.assertAlmostEqual(params["LINE"], 0.002, places=9)
        self.assertAlmostEqual(params["TC"], 0.0025, places=9)
        self.assertAlmostEqual(params["GAIN_LINE"], 0.0, places=9)
        self.assertAlmostEqual(params["GM_ID"], 4.0, places=9)
        # f_pole 159.15 kHz is a 1 us time constant
        self.assertAlmostEqual(params["T_SETTLE"], 1e-6, delta=1e-12)
        # R_OUT = 1 / g_out - 1 / gm_load = 100 Gohm - 25 kohm, at the output current of state 0
        self.assertAlmostEqual(params["V_EARLY"], 5.1e-6 * (1e11 - 25e3), delta=1e-3)
        # square-law load: V_T = V_OUT - 2 I / gm
        self.assertAlmostEqual(params["V_T_LOAD"], 0.8 - 2 * 5.1e-6 / 4e-5, places=9)

    def test_sign_of_slopes(self):
        print("block run: a falling reference gives a negative line slope")
        values = am_model.block_values(self.log)
        line, temp = self.sweeps(line=-0.004, tc=-0.001)
        params, _ = am_model.parameters(values, line, temp, 3.3, 27)
        self.assertAlmostEqual(params["LINE"], -0.004, places=9)
        self.assertAlmostEqual(params["TC"], -0.001, places=9)

    def test_missing_value(self):
        print("block run: a value missing from the log fails")
        with self.assertRaises(MeasureError):
            am_model.block_values(self.log.replace("am_g_out", "am_g_put"))

    def test_garbled_value(self):
        print("block run: a garbled or repeated value fails")
        with self.assertRaises(MeasureError):
            am_model.block_values(self.log.replace("am_f_pole = 1.5915494309e+05", "am_f_pole = 1.59x15e+05"))
        with self.assertRaises(MeasureError):
            am_model.block_values(self.log + "am_f_pole = 1e5\n")
        with self.assertRaises(MeasureError):
            am_model.block_values(self.log.replace("am_f_pole = 1.5915494309e+05", "am_f_pole = nan"))

    def test_reference_not_started(self):
        print("block run: a reference left at zero current fails")
        values = am_model.block_values(self.log)
        values["state2_iref"] = 1e-12
        line, temp = self.sweeps()
        with self.assertRaises(MeasureError):
            am_model.parameters(values, line, temp, 3.3, 27)

    def test_sweeps(self):
        print("block run: a missing or garbled sweep fails")
        with self.assertRaises(MeasureError):
            am_model.load_sweep(os.path.join(self.folder, "none.txt"))
        path = os.path.join(self.folder, "bad.txt")
        with open(path, "w") as handle:
            handle.write("v-sweep i(viref)\n2.4 5e-6\n2.5 5x-6\n2.6 5e-6\n")
        with self.assertRaises(MeasureError):
            am_model.load_sweep(path)
        with open(path, "w") as handle:
            handle.write("v-sweep i(viref)\n2.4 5e-6\n")
        with self.assertRaises(MeasureError):
            am_model.load_sweep(path)

    def test_parameter_file(self):
        print("parameters: written and read back; a garbled file fails")
        path = os.path.join(self.folder, "params.txt")
        am_model.write_params(path, {"IREF0": 5.01e-6, "SHARE3": -1e-4})
        self.assertEqual(am_model.read_params(path), {"IREF0": 5.01e-6, "SHARE3": -1e-4})
        with open(path, "a") as handle:
            handle.write("GAIN one\n")
        with self.assertRaises(MeasureError):
            am_model.read_params(path)

    def test_unit_instance(self):
        print("block run: the unit is the array's largest PMOS with its gate off the rail, not a dummy or an NMOS")
        self.assertEqual(am_model.unit_instance(os.path.join(HERE, "cases", "model_array.spice")), "x2")
        with self.assertRaises(MeasureError):
            am_model.unit_instance(os.path.join(HERE, "cases", "small_top.spice"))

    def test_ngspice_without_end_mark(self):
        print("block run: an ngspice run that stops before its end mark fails")
        deck = "* no end mark\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
        with self.assertRaises(MeasureError):
            am_model.run_ngspice(self.folder, "short", deck)


class Model(unittest.TestCase):
    """The model in Icarus over func's inputs; rotation averages from 4.4 us, as the bench."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.binary = am_model.compile_model(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_model(self, params, *extra):
        wave = os.path.join(self.folder, "wave.txt")
        if os.path.exists(wave):
            os.remove(wave)
        args = am_model.plusargs(params) + ["+wave=wave.txt", *extra]
        if not any(arg.startswith("+stop_ns=") for arg in extra):
            args.append("+stop_ns=8600")
        am_model.run_vvp(self.folder, self.binary, args, "am_model_tb: finished")
        return am_measure.load(wave)

    def test_equal_shares(self):
        print("model: equal units give each output four unit currents in every state")
        waves = self.run_model({"IREF0": 5e-6, "GAIN": 1.0})
        _, means = am_measure.rotation(waves, 4.4e-6)
        self.assertTrue(np.allclose(means, 5e-6, rtol=1e-9))

    def test_one_unit_high(self):
        print("model: unit 5 at +1% lifts its group's output by 0.25% in each state, "
              "and every output by 0.0625% over a rotation")
        waves = self.run_model({"IREF0": 5e-6, "GAIN": 1.0, "SHARE5": 0.01})
        _, means = am_measure.rotation(waves, 4.4e-6)
        ratio = means / 5e-6 - 1
        high = [int(np.argmax(row)) for row in ratio]
        # the sampled clock puts each window's edge up to 2.5 ns early: 3e-6 of the step
        for row, j in zip(ratio, high):
            self.assertAlmostEqual(row[j], 0.0025, delta=2e-5)
            self.assertAlmostEqual(np.abs(np.delete(row, j)).max(), 0.0, delta=2e-5)
        # group 1 moves up one output per state: unit i feeds (i + k) mod 4
        self.assertEqual([(b - a) % 4 for a, b in zip(high, high[1:])], [1, 1, 1])
        self.assertTrue(np.all(np.abs(ratio.mean(axis=0) - 0.000625) < 1e-5))

    def test_threshold_shift(self):
        print("model: 10 mV on unit 0 at gm/Id 4 takes its group down by (1 - 0.02)^2 / 4")
        waves = self.run_model({"IREF0": 5e-6, "GAIN": 1.0, "GM_ID": 4.0, "DVTH0": 0.01})
        _, means = am_measure.rotation(waves, 4.4e-6)
        low = means.min(axis=1) / 5e-6 - 1
        self.assertTrue(np.all(np.abs(low - (0.98 ** 2 - 1) / 4) < 2e-5))

    def test_reference_slopes(self):
        print("model: the reference follows VDDA and temperature by its slopes")
        params = {"IREF0": 5e-6, "GAIN": 1.0, "LINE": 0.01, "TC": 0.002, "VDDA0": 3.3, "T0": 27}
        waves = self.run_model(params, "+vdda=3.6", "+temp=37")
        _, means = am_measure.rotation(waves, 4.4e-6)
        self.assertTrue(np.allclose(means, 5e-6 * 1.003 * 1.02, rtol=1e-9))

    def test_output_resistance(self):
        print("model: four times the block run's current lifts the load and takes (V_OUT - V_OUT0) / V_EARLY")
        # the load was taken at 1.25 uA: at about 5 uA it sits near 0.2 V higher
        params = {"IREF0": 5e-6, "GAIN": 1.0, "V_EARLY": 30.0, "V_OUT0": 0.8, "V_T_LOAD": 0.6, "I_OUT0": 1.25e-6}
        current = 5e-6
        for _ in range(20):
            volts = 0.6 + 0.2 * math.sqrt(current / 1.25e-6)
            current = 5e-6 * (1 - (volts - 0.8) / 30)
        self.assertAlmostEqual(current / 5e-6, 0.99338, delta=1e-4)
        waves = self.run_model(params)
        _, means = am_measure.rotation(waves, 4.4e-6)
        self.assertTrue(np.allclose(means, current, rtol=1e-7))

    def test_power_down(self):
        print("model: PD holds every output at zero; after release they settle with T_SETTLE")
        # PD falls at 6 us; am_seq unparks the groups at 8.5 us, on the third rising edge
        waves = self.run_model({"IREF0": 5e-6, "GAIN": 1.0, "T_SETTLE": 5e-6}, "+pd_ns=6000", "+stop_ns=12000")
        time = waves["time"]
        for j in range(4):
            current = waves[f"iout{j}"]
            self.assertEqual(np.abs(current[time < 8.49e-6]).max(), 0.0)
            for at in (9.5e-6, 11.5e-6):
                level = np.interp(at, time, current) / 5e-6
                self.assertAlmostEqual(level, 1 - math.exp(-(at - 6e-6) / 5e-6), delta=2e-3)

    def test_disabled_output(self):
        print("model: a disabled output carries nothing and the others keep four units")
        waves = self.run_model({"IREF0": 5e-6, "GAIN": 1.0}, "+en=14")
        _, means = am_measure.rotation(waves, 4.4e-6)
        self.assertTrue(np.all(means[:, 0] == 0.0))
        self.assertTrue(np.allclose(means[:, 1:], 5e-6, rtol=1e-9))

    def test_garbled_wave(self):
        print("model: a garbled model waveform fails")
        with self.assertRaises(MeasureError):
            am_measure.load(GARBLED)

    def test_vvp_failure(self):
        print("model: a bench that stops without its end mark fails")
        with self.assertRaises(MeasureError):
            am_model.run_vvp(self.folder, self.binary, ["+stop_ns=100", "+wave=/no/such/folder/wave.txt"],
                             "am_model_tb: finished")


class Records(unittest.TestCase):
    def test_stresses(self):
        print("records: sixteen stresses read; a missing, repeated or garbled one fails")
        log = "\n".join(f"stress{i} = {0.1 * i:.6e}" for i in range(16)) + "\n"
        self.assertAlmostEqual(am_model_records.stresses(log)[7], 0.7, places=9)
        with self.assertRaises(MeasureError):
            am_model_records.stresses(log.replace("stress3 =", "stress33 ="))
        with self.assertRaises(MeasureError):
            am_model_records.stresses(log + "stress2 = 0.2\n")
        with self.assertRaises(MeasureError):
            am_model_records.stresses(log.replace("stress5 = 5.000000e-01", "stress5 = 5.0x"))
        with self.assertRaises(MeasureError):
            am_model_records.stresses(log.replace("stress5 = 5.000000e-01", "stress5 = -0.5"))

    def test_shifts(self):
        print("records: 30 mV on the most stressed unit wherever it stands, the rest in proportion")
        for stress in (np.array([0.2, 0.4] + [0.1] * 14), np.array([0.1] * 14 + [0.4, 0.2])):
            dvth = am_model_records.shifts(stress)
            self.assertAlmostEqual(dvth.max(), 0.030, places=12)
            self.assertAlmostEqual(dvth.min(), 0.0075, places=12)
        with self.assertRaises(MeasureError):
            am_model_records.shifts(np.zeros(16))

    def test_ratios_and_drift(self):
        print("records: ratios to the enabled outputs' mean; drift is the worst change, either sign")
        ratio = am_model_records.ratios(np.array([0.0, 4.0, 5.0, 6.0]), [False, True, True, True])
        self.assertTrue(np.allclose(ratio, [0.0, 0.8, 1.0, 1.2]))
        before = np.ones(4)
        self.assertAlmostEqual(am_model_records.drift_pct(before, np.array([1.002, 0.997, 1, 1])), 0.3, places=9)
        self.assertAlmostEqual(am_model_records.drift_pct(before, np.array([0.997, 1.002, 1, 1])), 0.3, places=9)
        with self.assertRaises(MeasureError):
            am_model_records.ratios(np.array([1.0, 1, 1, 1]), [False] * 4)

    def test_hold_freezes(self):
        print("records: with HOLD the output that takes unit 5's group keeps it in every state")
        folder = tempfile.mkdtemp()
        try:
            params = {"IREF0": 5e-6, "GAIN": 1.0, "SHARE5": 0.01}
            for frozen, moves in ((1, 0), (0, 1)):
                am_model_records.run(folder, params, ["+schedule=enabled", "+clocks=12", f"+hold={frozen}",
                                                      "+rows=rows.txt"], "hold")
                states = am_model_records.currents(am_model_records.state_rows(os.path.join(folder, "rows.txt")))
                high = [int(np.argmax(row)) for row in states[8:12]]
                self.assertTrue(np.allclose(states[8:12].max(axis=1), 5e-6 * 1.0025, rtol=1e-9))
                self.assertEqual([(b - a) % 4 for a, b in zip(high, high[1:])], [moves] * 3)
        finally:
            shutil.rmtree(folder)

    def test_rotation_table(self):
        print("records: rotation means of state rows")
        rows = {"time": np.arange(9) * 1e-6, "en": np.full(9, 15.0),
                **{f"iout{j}": np.array([1, 2, 3, 4, 5, 6, 7, 8, 9.0]) * (j + 1) for j in range(4)}}
        times, patterns, means = am_model_records.rotation_table(rows, 1)
        self.assertEqual(len(means), 2)
        self.assertTrue(np.allclose(means[:, 0], [3.5, 7.5]))
        self.assertTrue(np.allclose(means[:, 3], [14.0, 30.0]))
        self.assertTrue(np.allclose(times, [1e-6, 5e-6]))
        with self.assertRaises(MeasureError):
            am_model_records.rotation_table(rows, 6)


if __name__ == "__main__":
    unittest.main()
