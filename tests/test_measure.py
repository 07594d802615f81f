"""Tests of am_measure on waveforms with known answers."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import am_measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "tools", "am_measure.py")
PERIOD = 1e-6
VDDA = 3.3
# the output filter's longest time constant, as the func bench gives it
TAU_OUT = 0.18e-6
# the handover charge's baseline reaches two states back: rotations with a charge start here
CHARGE_START = 2.5e-6
CHARGE_AFTER = 2.4e-6


def synthetic(state_currents, overlap_ns=None, first_state=0, step=1, crossed_group=None, start=0.5e-6,
              vg=None, select_high=VDDA):
    """A rotation with known state means, switch codes and handover overlaps.

    state_currents[s][j] is output j's current in state s; edges fall at start + s * PERIOD.
    overlap_ns[g] is the overlap of group g's handovers (default 5 ns).
    """
    states = len(state_currents)
    overlap_ns = overlap_ns or [5.0] * 4
    grid = np.arange(0, start + (states + 0.5) * PERIOD, 0.05e-9)
    waves = {"time": grid, "vdda": np.full_like(grid, VDDA)}
    clock = np.zeros_like(grid)
    for n in range(states + 2):
        edge = start + (n - 1) * PERIOD
        clock[(grid >= edge) & (grid < edge + PERIOD / 2)] = 1.2
    waves["clk"] = clock
    edges = [start + s * PERIOD for s in range(states + 1)]
    for j in range(4):
        current = np.full_like(grid, state_currents[0][j])
        for s in range(states):
            current[grid >= edges[s]] = state_currents[s][j]
        waves[f"iout{j}"] = current
    for g in range(4):
        for j in range(4):
            line = np.full_like(grid, select_high)
            for s in range(-1, states + 1):
                k = (first_state + step * s) % 4
                target = (g + k) % 4
                if crossed_group == g:
                    target = {0: 1, 1: 0}.get(target, target)
                if target != j:
                    continue
                on = start + s * PERIOD + 0.5e-9
                off = on + PERIOD + overlap_ns[g] * 1e-9
                line[(grid >= on) & (grid < off)] = 0.0
            waves[f"selb{4 * g + j}"] = line
    waves["ivdda"] = np.full_like(grid, 40e-6)
    waves["vg"] = np.full_like(grid, 2.1) if vg is None else vg(grid)
    waves["vc"] = np.full_like(grid, 1.3)
    waves["vgate0"] = np.full_like(grid, 2.1)
    return waves


def flat(currents_ua, states=4):
    return [[c * 1e-6 for c in currents_ua] for _ in range(states)]


class WindowMean(unittest.TestCase):
    def test_ramp_average(self):
        print("window mean of a ramp")
        time = np.linspace(0, 1, 11)
        self.assertAlmostEqual(am_measure.window_mean(time, 2 * time, 0.25, 0.75), 1.0, places=9)

    def test_window_outside_fails(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(am_measure.MeasureError):
            am_measure.window_mean(time, time, 0.5, 1.5)

    def test_crossing_direction(self):
        print("crossings keep their direction")
        time = np.array([0.0, 1.0, 2.0, 3.0])
        value = np.array([0.0, 2.0, 2.0, 0.0])
        self.assertEqual(list(am_measure.crossings(time, value, 1.0, rising=True)), [0.5])
        self.assertEqual(list(am_measure.crossings(time, value, 1.0, rising=False)), [2.5])


class Func(unittest.TestCase):
    def test_known_answer(self):
        print("func: known currents and overlaps")
        waves = synthetic(flat([5.0, 5.5, 4.5, 5.0]), overlap_ns=[6.0, 9.0, 7.0, 8.0])
        figures = am_measure.func_figures(waves, 0.4e-6)
        self.assertAlmostEqual(figures["iout_min_ua"], 4.5, places=3)
        self.assertAlmostEqual(figures["iout_max_ua"], 5.5, places=3)
        self.assertAlmostEqual(figures["iavg_dev_pct"], 10.0, places=2)
        self.assertAlmostEqual(figures["overlap_min_ns"], 6.0, delta=0.1)
        self.assertAlmostEqual(figures["overlap_max_ns"], 9.0, delta=0.1)
        self.assertAlmostEqual(figures["ivdda_ua"], 40.0, places=3)
        self.assertAlmostEqual(figures["rot_dev_pct"], 10.0, places=2)
        self.assertEqual(figures["errors"], 4)

    def test_worst_in_both_orders(self):
        print("func: the worst output in either order")
        for order in ([5.0, 5.2, 4.9, 5.05], [5.05, 4.9, 5.2, 5.0]):
            figures = am_measure.func_figures(synthetic(flat(order)), 0.4e-6)
            self.assertAlmostEqual(figures["iout_max_ua"], 5.2, places=3)
            self.assertAlmostEqual(figures["iout_min_ua"], 4.9, places=3)
            self.assertAlmostEqual(figures["iavg_dev_pct"], 4.0, places=2)
            self.assertEqual(figures["errors"], 0)

    def test_state_deviation(self):
        print("func: within-state deviation against the rotation average")
        states = [[5.1e-6, 4.9e-6, 5.0e-6, 5.0e-6], [4.9e-6, 5.0e-6, 5.0e-6, 5.1e-6],
                  [5.0e-6, 5.0e-6, 5.1e-6, 4.9e-6], [5.0e-6, 5.1e-6, 4.9e-6, 5.0e-6]]
        figures = am_measure.func_figures(synthetic(states), 0.4e-6)
        self.assertAlmostEqual(figures["state_dev_pct"], 2.0, places=2)
        self.assertAlmostEqual(figures["rot_dev_pct"], 0.0, places=6)

    def test_overlap_order(self):
        print("func: the smallest overlap in either group order")
        for overlap in ([3.0, 12.0, 5.0, 5.0], [12.0, 5.0, 5.0, 3.0]):
            figures = am_measure.func_figures(synthetic(flat([5.0] * 4), overlap_ns=overlap), 0.4e-6)
            self.assertAlmostEqual(figures["overlap_min_ns"], 3.0, delta=0.1)
            self.assertAlmostEqual(figures["overlap_max_ns"], 12.0, delta=0.1)

    def test_crossed_select_lines(self):
        print("func: crossed select lines are errors")
        figures = am_measure.func_figures(synthetic(flat([5.0] * 4), crossed_group=2), 0.4e-6)
        self.assertGreaterEqual(figures["errors"], 2)

    def test_backward_rotation(self):
        print("func: a rotation that steps backwards is an error")
        figures = am_measure.func_figures(synthetic(flat([5.0] * 4), step=-1), 0.4e-6)
        self.assertGreaterEqual(figures["errors"], 2)

    def test_too_short(self):
        with self.assertRaises(am_measure.MeasureError):
            am_measure.func_figures(synthetic(flat([5.0] * 4, states=2)), 0.4e-6)

    def test_select_rail_below_half_supply(self):
        print("func: select lines that swing only to a 1.1 V rail still give overlaps and codes")
        waves = synthetic(flat([5.0] * 4), overlap_ns=[6.0, 9.0, 7.0, 8.0], select_high=1.1)
        figures = am_measure.func_figures(waves, 0.4e-6)
        self.assertAlmostEqual(figures["overlap_min_ns"], 6.0, delta=0.1)
        self.assertAlmostEqual(figures["overlap_max_ns"], 9.0, delta=0.1)
        self.assertEqual(figures["errors"], 0)
        crossed = synthetic(flat([5.0] * 4), crossed_group=1, select_high=1.1)
        self.assertGreaterEqual(am_measure.func_figures(crossed, 0.4e-6)["errors"], 2)

    def test_select_lines_without_off_level_fail(self):
        print("func: select lines that never leave 0 V fail")
        with self.assertRaises(am_measure.MeasureError):
            am_measure.func_figures(synthetic(flat([5.0] * 4), select_high=0.2), 0.4e-6)


class Standby(unittest.TestCase):
    """Four enable patterns, one of each class, after one all-enabled rotation, each its own rotation."""

    AFTER = {"1110": 4.4e-6, "1100": 8.4e-6, "1000": 12.4e-6, "1010": 16.4e-6}

    def waves(self, p1110, p1100, p1000, p1010, vg=None):
        return synthetic(flat([5.0] * 4) + flat(p1110) + flat(p1100) + flat(p1000) + flat(p1010), vg=vg)

    def test_known_shifts(self):
        print("standby: known shift of every pattern, disabled outputs left out")
        waves = self.waves([0.0, 5.0, 5.02, 4.99], [0.0, 0.0, 5.01, 4.985], [0.0, 0.0, 0.0, 5.03],
                           [0.0, 5.005, 0.0, 4.99], vg=lambda t: 2.1 + 0.003 * (t > 12.6e-6) * (t < 16.4e-6))
        figures = am_measure.standby_figures(waves, 0.4e-6, self.AFTER)
        self.assertAlmostEqual(figures["shift_1110_pct"], 0.4, places=3)
        self.assertAlmostEqual(figures["shift_1100_pct"], 0.3, places=3)
        self.assertAlmostEqual(figures["shift_1000_pct"], 0.6, places=3)
        self.assertAlmostEqual(figures["shift_1010_pct"], 0.2, places=3)
        self.assertAlmostEqual(figures["shift_pct"], 0.6, places=3)
        self.assertAlmostEqual(figures["vg_step_1000_mv"], 3.0, places=3)
        self.assertAlmostEqual(figures["vg_step_1110_mv"], 0.0, places=3)
        self.assertAlmostEqual(figures["vg_step_mv"], 3.0, places=3)
        self.assertAlmostEqual(figures["idisabled_ua"], 0.0, delta=1e-3)

    def test_worst_in_both_orders(self):
        print("standby: the worst pattern, first or last")
        first = self.waves([0.0, 5.0, 5.04, 5.0], [0.0, 0.0, 5.01, 5.0], [0.0, 0.0, 0.0, 5.02], [0.0, 5.0, 0.0, 5.0])
        last = self.waves([0.0, 5.0, 5.01, 5.0], [0.0, 0.0, 5.0, 5.0], [0.0, 0.0, 0.0, 4.98], [0.0, 4.96, 0.0, 5.0])
        self.assertAlmostEqual(am_measure.standby_figures(first, 0.4e-6, self.AFTER)["shift_pct"], 0.8, places=3)
        self.assertAlmostEqual(am_measure.standby_figures(last, 0.4e-6, self.AFTER)["shift_pct"], 0.8, places=3)

    def test_each_pattern_counts(self):
        print("standby: a shift in any one pattern's enabled outputs is the figure, a disabled one's is not")
        for name, disabled in am_measure.STANDBY_PATTERNS.items():
            with self.subTest(pattern=name):
                enabled = [j for j in range(4) if j not in disabled]
                patterns = [[0.0 if j in d else 5.0 for j in range(4)] for d in am_measure.STANDBY_PATTERNS.values()]
                index = list(am_measure.STANDBY_PATTERNS).index(name)
                patterns[index][enabled[-1]] = 5.05
                figures = am_measure.standby_figures(self.waves(*patterns), 0.4e-6, self.AFTER)
                self.assertAlmostEqual(figures["shift_pct"], 1.0, places=3)
                self.assertAlmostEqual(figures[f"shift_{name}_pct"], 1.0, places=3)

    def test_disabled_current_reported(self):
        print("standby: a disabled output that still conducts shows, and does not count as a shift")
        waves = self.waves([0.0, 5.0, 5.0, 5.0], [0.0, 0.0, 5.0, 5.0], [0.0, 0.25, 0.0, 5.0], [0.0, 5.0, 0.0, 5.0])
        figures = am_measure.standby_figures(waves, 0.4e-6, self.AFTER)
        self.assertAlmostEqual(figures["idisabled_ua"], 0.25, places=4)
        self.assertAlmostEqual(figures["idisabled_1000_ua"], 0.25, places=4)
        self.assertAlmostEqual(figures["shift_pct"], 0.0, delta=1e-3)

    def test_missing_pattern_fails(self):
        print("standby: a missing or unknown pattern fails")
        waves = self.waves([0.0, 5.0, 5.0, 5.0], [0.0, 0.0, 5.0, 5.0], [0.0, 0.0, 0.0, 5.0], [0.0, 5.0, 0.0, 5.0])
        with self.assertRaises(am_measure.MeasureError):
            am_measure.standby_figures(waves, 0.4e-6, {name: self.AFTER[name] for name in ("1110", "1100", "1010")})
        with self.assertRaises(am_measure.MeasureError):
            am_measure.standby_figures(waves, 0.4e-6, dict(self.AFTER, p0011=1e-6))

    def test_overlapping_rotations_fail(self):
        waves = self.waves([0.0, 5.0, 5.0, 5.0], [0.0, 0.0, 5.0, 5.0], [0.0, 0.0, 0.0, 5.0], [0.0, 5.0, 0.0, 5.0])
        with self.assertRaises(am_measure.MeasureError):
            am_measure.standby_figures(waves, 0.4e-6, dict(self.AFTER, **{"1110": 2.4e-6}))

    def woken(self, tau, wake_at=16.5e-6, size=0.1):
        # output 1 wakes into 1010 and recovers as 1 - size * exp(-t / tau) from its unpark edge
        waves = self.waves([0.0, 5.0, 5.0, 5.0], [0.0, 0.0, 5.0, 5.0], [0.0, 0.0, 0.0, 5.0], [0.0, 5.0, 0.0, 5.0])
        time = waves["time"]
        late = time >= wake_at
        current = np.where(late, 5e-6 * (1 - size * np.exp(-(time - wake_at) / tau)), 0.0)
        waves["iout1"] = np.where(time >= 16.5e-6 - 1e-6, current, waves["iout1"])
        return waves

    def test_wake_known_answer(self):
        print("standby: a woken output 1 us after its unpark edge, recovering with 0.3 us and 0.6 us")
        for tau in (0.3e-6, 0.6e-6):
            with self.subTest(tau=tau):
                waves = self.woken(tau)
                time = np.linspace(0, 4e-6, 400001)
                recovery = 1 - 0.1 * np.exp(-time / tau)
                window = (time >= 0.9e-6) & (time <= 0.99e-6)
                expected = abs(recovery[window].mean() / recovery.mean() - 1) * 100
                figures = am_measure.standby_figures(waves, 0.4e-6, self.AFTER)
                self.assertAlmostEqual(figures["wake_pct"], expected, delta=0.01 * expected)
                self.assertAlmostEqual(figures["wake_1010_out1_edge_us"], 16.5, places=3)

    def test_wake_not_at_an_edge_fails(self):
        print("standby: an output that wakes between clock edges, or never, fails")
        with self.assertRaises(am_measure.MeasureError):
            am_measure.standby_figures(self.woken(0.3e-6, wake_at=17.1e-6), 0.4e-6, self.AFTER)
        asleep = self.waves([0.0, 5.0, 5.0, 5.0], [0.0, 0.0, 5.0, 5.0], [0.0, 0.0, 0.0, 5.0], [0.0, 5.0, 0.0, 5.0])
        asleep["iout1"] = np.where(asleep["time"] >= 8.5e-6, 0.0, asleep["iout1"])
        with self.assertRaises(am_measure.MeasureError):
            am_measure.standby_figures(asleep, 0.4e-6, self.AFTER)

    def test_pattern_items(self):
        print("standby: pattern times from the command line; garbled or repeated items fail")
        self.assertEqual(am_measure.pattern_times(["1110=1e-6", "1010=2e-6"]), {"1110": 1e-6, "1010": 2e-6})
        for items in (["1110:1e-6"], ["1110=soon"], ["1110=1e-6", "1110=2e-6"]):
            with self.assertRaises(am_measure.MeasureError):
                am_measure.pattern_times(items)


class Line(unittest.TestCase):
    def test_known_change(self):
        print("line: known change, worst output in either order")
        for high in ([5.05, 5.0, 5.0, 5.0], [5.0, 5.0, 4.95, 5.0]):
            waves = synthetic(flat([5.0] * 4) + flat(high))
            figures = am_measure.line_figures(waves, 0.4e-6, 4.4e-6)
            self.assertAlmostEqual(figures["dline_pct"], 1.0, places=3)


def with_swings(waves, vc_pp, vgate_pp, glitch_at=None):
    """Add a VC and a unit-gate vector: triangles of known peak-to-peak inside the rotation."""
    time = waves["time"]
    phase = (time / 0.25e-6) % 1.0
    triangle = np.abs(2 * phase - 1) - 0.5
    waves["vc"] = 1.3 + vc_pp * triangle
    waves["vgate0"] = 2.1 + vgate_pp * triangle
    if glitch_at is not None:
        waves["vc"] = waves["vc"] + np.where(np.abs(time - glitch_at) < 0.2e-9, 0.05, 0.0)
    return waves


class Swings(unittest.TestCase):
    def test_known_answer_both_orders(self):
        print("VC and unit-gate swings of known peak-to-peak, each the larger once (a factor of 2 or a swap)")
        for vc_pp, vgate_pp in ((2e-3, 0.1e-3), (1e-3, 4e-3)):
            with self.subTest(vc_pp=vc_pp, vgate_pp=vgate_pp):
                waves = with_swings(synthetic(flat([5, 5, 5, 5]), start=CHARGE_START), vc_pp, vgate_pp)
                figures = am_measure.handover_figures(waves, CHARGE_AFTER, TAU_OUT)
                self.assertAlmostEqual(figures["vc_pp_mv"], vc_pp * 1e3, delta=0.0025 * vc_pp * 1e3)
                self.assertAlmostEqual(figures["vg_pp_mv"], vgate_pp * 1e3, delta=0.0025 * vgate_pp * 1e3)

    def test_glitch_inside_and_outside(self):
        print("a 50 mV glitch counts inside the rotation, not before it")
        inside = with_swings(synthetic(flat([5, 5, 5, 5]), start=CHARGE_START), 1e-3, 0.1e-3, glitch_at=3.7e-6)
        outside = with_swings(synthetic(flat([5, 5, 5, 5]), start=CHARGE_START), 1e-3, 0.1e-3, glitch_at=2.2e-6)
        self.assertGreater(am_measure.handover_figures(inside, CHARGE_AFTER, TAU_OUT)["vc_pp_mv"], 45)
        self.assertAlmostEqual(am_measure.handover_figures(outside, CHARGE_AFTER, TAU_OUT)["vc_pp_mv"], 1.0, delta=0.01)

    def test_both_orders(self):
        print("a rise then a fall and a fall then a rise read the same")
        up = with_swings(synthetic(flat([5, 5, 5, 5]), start=CHARGE_START), 1e-3, 0.1e-3)
        down = with_swings(synthetic(flat([5, 5, 5, 5]), start=CHARGE_START), 1e-3, 0.1e-3)
        down["vc"] = 2.6 - down["vc"]
        self.assertAlmostEqual(am_measure.handover_figures(up, CHARGE_AFTER, TAU_OUT)["vc_pp_mv"],
                               am_measure.handover_figures(down, CHARGE_AFTER, TAU_OUT)["vc_pp_mv"], places=6)

    def test_missing_vector_fails(self):
        print("no VC or no unit-gate vector fails")
        for name in ("vc", "vgate0"):
            waves = with_swings(synthetic(flat([5, 5, 5, 5]), start=CHARGE_START), 1e-3, 0.1e-3)
            del waves[name]
            with self.assertRaises(am_measure.MeasureError):
                am_measure.handover_figures(waves, CHARGE_AFTER, TAU_OUT)

    def test_empty_window_fails(self):
        waves = with_swings(synthetic(flat([5, 5, 5, 5]), start=CHARGE_START), 1e-3, 0.1e-3)
        with self.assertRaises(am_measure.MeasureError):
            am_measure.swing_pp_mv(waves, "vc", [1e-6, 1e-6 + 1e-12])


def with_pulses(waves, pulses, sigma=0.3e-9):
    """Add Gaussian current pulses (output, instant, charge in C) to the output currents."""
    time = waves["time"]
    for output, at, charge in pulses:
        shape = np.exp(-0.5 * ((time - at) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
        waves[f"iout{output}"] = waves[f"iout{output}"] + charge * shape
    return waves


def low_pass(time, value, tau):
    """A first-order filter of time constant tau, started settled at the first value."""
    out = np.empty_like(value)
    out[0] = value[0]
    for n in range(1, len(value)):
        a = 1 - np.exp(-(time[n] - time[n - 1]) / tau)
        out[n] = out[n - 1] + a * (value[n] - out[n - 1])
    return out


HANDOVERS = [CHARGE_START + h * PERIOD for h in range(4)]
FC = 1e-15


class HandoverCharge(unittest.TestCase):
    def charges(self, pulses, **kwargs):
        waves = with_pulses(synthetic(flat([5.0] * 4), start=CHARGE_START, **kwargs), pulses)
        edges, _ = am_measure.rotation(waves, CHARGE_AFTER)
        return am_measure.handover_charges(waves, edges, TAU_OUT)

    def figures(self, pulses):
        waves = with_pulses(synthetic(flat([5.0] * 4), start=CHARGE_START), pulses)
        return am_measure.handover_figures(waves, CHARGE_AFTER, TAU_OUT)

    def test_pulse_pair(self):
        print("handover charge: +2.0 fC then -1.2 fC 6 ns later, gross 3.2 fC, net 0.8 fC")
        gross, net = self.charges([(1, HANDOVERS[2] + 2e-9, 2.0 * FC), (1, HANDOVERS[2] + 8e-9, -1.2 * FC)])
        self.assertAlmostEqual(gross[2, 1] / FC, 3.2, delta=0.02 * 3.2)
        self.assertAlmostEqual(net[2, 1] / FC, 0.8, delta=0.02 * 0.8)
        self.assertLess(np.delete(gross.ravel(), 2 * 4 + 1).max() / FC, 1e-3)

    def test_sign_of_net(self):
        print("handover charge: one pulse of each sign alone gives its net with its sign")
        for charge in (1.5 * FC, -0.7 * FC):
            with self.subTest(charge=charge):
                gross, net = self.charges([(3, HANDOVERS[1] + 3e-9, charge)])
                self.assertAlmostEqual(gross[1, 3], abs(charge), delta=0.02 * abs(charge))
                self.assertAlmostEqual(net[1, 3], charge, delta=0.02 * abs(charge))

    def test_worst_output_both_orders(self):
        print("handover charge: the worst output, on output 0 or on output 3")
        for big, small in ((0, 3), (3, 0)):
            with self.subTest(big=big):
                figures = self.figures([(big, HANDOVERS[1] + 2e-9, 2.4 * FC),
                                        (small, HANDOVERS[1] + 2e-9, -1.1 * FC)])
                self.assertAlmostEqual(figures["handover_q_fc"], 2.4, delta=0.02 * 2.4)
                self.assertAlmostEqual(figures["handover_net_fc"], 2.4, delta=0.02 * 2.4)
                self.assertEqual(figures["handover_q_out"], big)
                self.assertEqual(figures["handover_q_edge"], 1)

    def test_worst_handover_both_orders(self):
        print("handover charge: the worst handover, the first or the last")
        for big, small in ((0, 3), (3, 0)):
            with self.subTest(big=big):
                figures = self.figures([(2, HANDOVERS[big] + 2e-9, 1.9 * FC),
                                        (2, HANDOVERS[small] + 2e-9, 0.9 * FC)])
                self.assertAlmostEqual(figures["handover_q_fc"], 1.9, delta=0.02 * 1.9)
                self.assertEqual(figures["handover_q_edge"], big)
                self.assertEqual(figures["handover_q_out"], 2)

    def test_net_worst_is_a_magnitude(self):
        print("handover charge: the largest net is the largest magnitude, of either sign")
        for sign in (1, -1):
            with self.subTest(sign=sign):
                figures = self.figures([(0, HANDOVERS[0] + 2e-9, sign * 1.6 * FC),
                                        (1, HANDOVERS[3] + 2e-9, -sign * 0.5 * FC)])
                self.assertAlmostEqual(figures["handover_net_fc"], 1.6, delta=0.02 * 1.6)

    def test_ramping_baseline(self):
        print("handover charge: an output current ramping 5 nA per us, no pulse, under 0.01 fC")
        waves = synthetic(flat([5.0] * 4), start=CHARGE_START)
        for j in range(4):
            waves[f"iout{j}"] = waves[f"iout{j}"] + (-1) ** j * 5e-9 * waves["time"] / 1e-6
        edges, _ = am_measure.rotation(waves, CHARGE_AFTER)
        gross, net = am_measure.handover_charges(waves, edges, TAU_OUT)
        self.assertLess(gross.max() / FC, 0.01)
        self.assertLess(np.abs(net).max() / FC, 0.01)

    def test_settling_outputs(self):
        print("handover charge: outputs settling by 5 nA with 0.5 and 0.75 us, no pulse, under 0.02 fC; a pulse on top read")
        for tau in (0.5e-6, 0.75e-6):
            with self.subTest(tau=tau):
                waves = synthetic(flat([5.0] * 4), start=CHARGE_START)
                for j in range(4):
                    waves[f"iout{j}"] = waves[f"iout{j}"] - 5e-9 * np.exp(-(waves["time"] - CHARGE_START) / tau)
                edges, _ = am_measure.rotation(waves, CHARGE_AFTER)
                gross, net = am_measure.handover_charges(waves, edges, TAU_OUT)
                self.assertLess(gross.max() / FC, 0.02)
                pulsed = with_pulses(waves, [(2, HANDOVERS[0] + 2e-9, 0.4 * FC)])
                gross, net = am_measure.handover_charges(pulsed, edges, TAU_OUT)
                self.assertAlmostEqual(net[0, 2] / FC, 0.4, delta=0.02)

    def test_straight_line_where_not_settling(self):
        print("handover charge: state means that do not settle one way take the straight baseline")
        centres = (-1e-6, 0.0, 1e-6)
        t = np.array([0.25e-6, 0.5e-6])
        for means in ((1.0, 2.0, 4.0), (3.0, 2.0, 4.0), (2.0, 2.0, 3.0)):
            with self.subTest(means=means):
                line = am_measure.settling_baseline(centres, means, t)
                self.assertTrue(np.allclose(line, means[1] + (means[2] - means[1]) * t / 1e-6))
        curve = am_measure.settling_baseline(centres, (0.0, 0.5, 0.75), np.array([0.0, 1e-6]))
        self.assertTrue(np.allclose(curve, [0.5, 0.75]))

    def test_too_short_fails(self):
        print("handover charge: a waveform that starts in the first baseline window or ends in the last fails")
        waves = synthetic(flat([5.0] * 4), start=CHARGE_START)
        edges, _ = am_measure.rotation(waves, CHARGE_AFTER)
        # the first handover is at 2.5 us; its first baseline window runs from 1.4 to 1.49 us
        late = {name: value[waves["time"] >= 1.45e-6] for name, value in waves.items()}
        with self.assertRaises(am_measure.MeasureError):
            am_measure.handover_figures(late, CHARGE_AFTER, TAU_OUT)
        early = {name: value[waves["time"] <= 5.9e-6] for name, value in waves.items()}
        with self.assertRaises(am_measure.MeasureError):
            am_measure.handover_charges(early, edges, TAU_OUT)

    def test_filtered_pulse_pair(self):
        print("handover charge: +2.0 fC then -1.2 fC 6 ns apart through a 150 ns output filter, net and gross 0.8 fC")
        for output in (0, 2):
            with self.subTest(output=output):
                waves = with_pulses(synthetic(flat([5.0] * 4), start=CHARGE_START),
                                    [(output, HANDOVERS[1] + 2e-9, 2.0 * FC), (output, HANDOVERS[1] + 8e-9, -1.2 * FC)])
                waves[f"iout{output}"] = low_pass(waves["time"], waves[f"iout{output}"], 150e-9)
                edges, _ = am_measure.rotation(waves, CHARGE_AFTER)
                gross, net = am_measure.handover_charges(waves, edges, TAU_OUT)
                self.assertAlmostEqual(net[1, output] / FC, 0.8, delta=0.02 * 0.8)
                self.assertAlmostEqual(gross[1, output] / FC, 0.8, delta=0.02 * 0.8)
                self.assertLess(np.delete(gross.ravel(), 1 * 4 + output).max() / FC, 0.01)

    def test_filtered_response_in_the_old_window(self):
        print("handover charge: a 100 ns span (the old measure) holds about 49% of a 150 ns response; 5 tau all of it")
        waves = with_pulses(synthetic(flat([5.0] * 4), start=CHARGE_START), [(3, HANDOVERS[2] + 2e-9, 1.0 * FC)])
        waves["iout3"] = low_pass(waves["time"], waves["iout3"], 150e-9)
        edges, _ = am_measure.rotation(waves, CHARGE_AFTER)
        _, net = am_measure.handover_charges(waves, edges, TAU_OUT)
        self.assertAlmostEqual(net[2, 3] / FC, 1.0, delta=0.02)
        _, short = am_measure.handover_charge(waves["time"], waves["iout3"], HANDOVERS[2], PERIOD, 20e-9)
        self.assertLess(short / FC, 0.6)

    def test_response_too_long_for_a_state_fails(self):
        print("handover charge: five output time constants of 200 ns do not fit in a 1 us state and fail")
        waves = synthetic(flat([5.0] * 4), start=CHARGE_START)
        edges, _ = am_measure.rotation(waves, CHARGE_AFTER)
        with self.assertRaises(am_measure.MeasureError):
            am_measure.handover_charges(waves, edges, 0.2e-6)
        with self.assertRaises(am_measure.MeasureError):
            am_measure.handover_figures(waves, 0.4e-6, 0.2e-6)

    def test_missing_vector_fails(self):
        print("handover charge: a missing output current fails")
        waves = synthetic(flat([5.0] * 4), start=CHARGE_START)
        edges, _ = am_measure.rotation(waves, CHARGE_AFTER)
        del waves["iout3"]
        with self.assertRaises(am_measure.MeasureError):
            am_measure.handover_charges(waves, edges, TAU_OUT)

    def test_flat_clock_fails(self):
        print("handover charge: a clock that does not toggle fails")
        waves = synthetic(flat([5.0] * 4), start=CHARGE_START)
        waves["clk"] = np.full_like(waves["time"], 1.2)
        with self.assertRaises(am_measure.MeasureError):
            am_measure.handover_figures(waves, CHARGE_AFTER, TAU_OUT)


def ramp(time, points):
    """A line through (instant, level) points, flat before the first and after the last."""
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def edge_grid(stop, edges):
    # coarse steps with dense points at the edges, as the solver writes them
    fine = [np.arange(at - 2e-9, at + 2e-9, 2e-12) for at in edges]
    return np.unique(np.concatenate([np.arange(0, stop, 5e-9), [stop], *fine]))


def select_pair(selb_fall=0.3, selt_rise=0.5, selb_rise=0.4, selt_fall=0.6, on_skew=0.15, off_skew=-0.1,
                selb_levels=(0.05, 1.8), selt_levels=(0.0, 3.3)):
    """Two on and off cycles of a select pair, 20 to 80% times and midpoint skews in ns.

    SELB falls at 200 and 2200 ns and rises at 1200 and 3200 ns; SELT crosses its midpoint the
    skew later. A straight ramp's 20 to 80% time is 0.6 of its length.
    """
    ns = 1e-9
    stop = 4000 * ns
    time = edge_grid(stop, [200 * ns, 1200 * ns, 2200 * ns, 3200 * ns])

    def line(levels, first, start_high, times, skew):
        low, high = levels
        points, level = [(0.0, high if start_high else low)], start_high
        for n, at in enumerate(first):
            centre = at * ns + skew[n % 2] * ns
            length = times[n % 2] / 0.6 * ns
            points += [(centre - length / 2, high if level else low), (centre + length / 2, low if level else high)]
            level = not level
        return ramp(time, points + [(stop, points[-1][1])])

    edges = [200, 1200, 2200, 3200]
    selb = line(selb_levels, edges, True, (selb_fall, selb_rise), (0.0, 0.0))
    selt = line(selt_levels, edges, False, (selt_rise, selt_fall), (on_skew, off_skew))
    return {"time": time, "selb": selb, "selt": selt}


class SelectPair(unittest.TestCase):
    def assertFigures(self, figures, expected):
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=0.01, msg=name)

    def test_known_edges_and_skews(self):
        print("lsel: known 20-80% times and skews of each sign, SELB's high level far below the rail")
        for on_skew, off_skew in ((0.15, -0.1), (-0.25, 0.35)):
            with self.subTest(on_skew=on_skew, off_skew=off_skew):
                figures = am_measure.lsel_figures(select_pair(on_skew=on_skew, off_skew=off_skew))
                self.assertFigures(figures, {"on_selb_fall_ns": 0.3, "on_selt_rise_ns": 0.5, "off_selb_rise_ns": 0.4,
                                             "off_selt_fall_ns": 0.6, "on_skew_ns": on_skew, "off_skew_ns": off_skew})

    def test_levels_from_the_lines(self):
        print("lsel: levels from each line, a select high of 1.1 V and a SELT low of 0.4 V")
        figures = am_measure.lsel_figures(select_pair(selb_levels=(0.0, 1.1), selt_levels=(0.4, 2.7)))
        self.assertFigures(figures, {"on_selb_fall_ns": 0.3, "on_selt_rise_ns": 0.5, "on_skew_ns": 0.15})

    def test_swapped_pair(self):
        print("lsel: SELB and SELT exchanged, the skews change sign")
        waves = select_pair(on_skew=0.15, off_skew=-0.1)
        swapped = {"time": waves["time"], "selb": waves["selt"], "selt": waves["selb"]}
        figures = am_measure.lsel_figures(swapped)
        self.assertAlmostEqual(figures["on_skew_ns"], 0.1, delta=0.01)
        self.assertAlmostEqual(figures["off_skew_ns"], -0.15, delta=0.01)
        self.assertAlmostEqual(figures["on_selb_fall_ns"], 0.6, delta=0.01)
        self.assertAlmostEqual(figures["on_selt_rise_ns"], 0.4, delta=0.01)

    def test_idle_line_fails(self):
        print("lsel: a line that never switches fails")
        for name in ("selb", "selt"):
            with self.subTest(name=name):
                waves = select_pair()
                waves[name] = np.full_like(waves["time"], 1.2) + 1e-3 * np.sin(waves["time"] / 1e-8)
                with self.assertRaises(am_measure.MeasureError):
                    am_measure.lsel_figures(waves)

    def test_no_switch_off_fails(self):
        print("lsel: a pair that switches on and never off fails")
        waves = select_pair()
        keep = waves["time"] < 1000e-9
        with self.assertRaises(am_measure.MeasureError):
            am_measure.lsel_figures({name: value[keep] for name, value in waves.items()})

    def test_missing_vector_fails(self):
        print("lsel: a missing vector fails")
        for name in ("selb", "selt"):
            waves = select_pair()
            del waves[name]
            with self.assertRaises(am_measure.MeasureError):
                am_measure.lsel_figures(waves)


class Files(unittest.TestCase):
    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)

    def test_missing_file_fails(self):
        print("a missing waveform fails")
        self.assertNotEqual(self.run_script("func", "--after", "0", "--tau-out", "0.18e-6", "--wave", "/nonexistent/wave.txt").returncode, 0)

    def test_garbled_file_fails(self):
        print("a garbled waveform fails")
        result = self.run_script("func", "--after", "0", "--tau-out", "0.18e-6", "--wave", os.path.join(CASES, "garbled_wave.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)

    def test_missing_vector_fails(self):
        print("a waveform without the output currents fails")
        result = self.run_script("func", "--after", "0", "--tau-out", "0.18e-6", "--wave", os.path.join(CASES, "clock_only_wave.txt"))
        self.assertNotEqual(result.returncode, 0)

    def test_missing_argument_fails(self):
        self.assertNotEqual(self.run_script("func", "--wave", os.path.join(CASES, "clock_only_wave.txt")).returncode, 0)

    def test_standby_without_vg_fails(self):
        print("standby: a waveform without VG fails")
        waves = synthetic(flat([5.0] * 4) + flat([0.0, 5.0, 5.0, 5.0]) + flat([0.0, 0.0, 5.0, 5.0])
                          + flat([0.0, 0.0, 0.0, 5.0]) + flat([0.0, 5.0, 0.0, 5.0]))
        del waves["vg"]
        names = list(waves)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            np.savetxt(path, np.column_stack([waves[name][::20] for name in names]), header=" ".join(names),
                       comments="")
            result = self.run_script("standby", "--before", "0.4e-6", "--after", "1110=4.4e-6", "1100=8.4e-6",
                                     "1000=12.4e-6", "1010=16.4e-6", "--wave", path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no vector vg", result.stderr)

    def test_standby_garbled_pattern_fails(self):
        result = self.run_script("standby", "--before", "0.4e-6", "--after", "1110", "--wave",
                                 os.path.join(CASES, "clock_only_wave.txt"))
        self.assertNotEqual(result.returncode, 0)

    def test_short_for_handover_fails(self):
        print("a func waveform that starts inside the first handover's first baseline window fails")
        waves = synthetic(flat([5.0] * 4), start=CHARGE_START)
        names = list(waves)
        keep = waves["time"] >= 1.45e-6
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            np.savetxt(path, np.column_stack([waves[name][keep][::20] for name in names]), header=" ".join(names),
                       comments="")
            result = self.run_script("func", "--after", "2.4e-6", "--tau-out", "0.18e-6", "--wave", path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("needs the waveform from", result.stderr)

    def test_lsel_files(self):
        print("lsel: a written pair reads back; a garbled file and one without the lines fail")
        waves = select_pair()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            np.savetxt(path, np.column_stack([waves[name] for name in ("time", "selb", "selt")]),
                       header="time selb selt", comments="")
            result = self.run_script("lsel", "--wave", path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("on_skew_ns = 0.15", result.stdout)
        for case in ("garbled_wave.txt", "clock_only_wave.txt"):
            self.assertNotEqual(self.run_script("lsel", "--wave", os.path.join(CASES, case)).returncode, 0)

    def test_round_trip(self):
        print("a written waveform reads back to the same figures")
        waves = synthetic(flat([5.0, 5.1, 4.9, 5.0]), start=CHARGE_START)
        names = list(waves)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            step = 20
            np.savetxt(path, np.column_stack([waves[name][::step] for name in names]), header=" ".join(names),
                       comments="")
            result = self.run_script("func", "--after", "2.4e-6", "--tau-out", "0.18e-6", "--wave", path)
            without = self.run_script("func", "--after", "2.4e-6", "--wave", path)
            too_long = self.run_script("func", "--after", "2.4e-6", "--tau-out", "0.2e-6", "--wave", path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("iout_max_ua = 5.1", result.stdout)
        self.assertNotEqual(without.returncode, 0)
        self.assertNotEqual(too_long.returncode, 0)
        self.assertIn("do not fit", too_long.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
