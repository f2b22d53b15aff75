"""Measurement known-answer tests"""

import math
import unittest

import numpy as np

import records
from cocdoubler import measure
from cocdoubler.measure import F0, MeasureError

PERIOD = 1 / F0


def settled_hold(cycles, rl, slope=0.0, stop_cycle=None, level=2.4, seed=3):
    """vout flat, or moving by slope (V a cycle) until stop_cycle, over a hold from t = 0."""
    t = records.irregular_time(cycles * PERIOD, 0.5e-9, 1.5e-9, seed)
    n = t * F0
    moving = np.minimum(n, stop_cycle) if stop_cycle is not None else n
    vout = level + slope * moving + 5e-3 * np.sin(2 * math.pi * F0 * t)
    return t, vout, vout / rl


class Integration(unittest.TestCase):
    def test_cycle_means_of_a_known_signal(self):
        print("integration: per-cycle means on irregular steps")
        t = records.irregular_time(12 * PERIOD, 0.2e-9, 3e-9, seed=5)
        y = 1.0 + 2.0 * t * F0 + np.sin(2 * math.pi * F0 * t) ** 2
        means = measure.cycle_means(t, y, 2, 8)
        expected = 1.0 + 2.0 * (np.arange(2, 10) + 0.5) + 0.5
        np.testing.assert_allclose(means, expected, atol=2e-4)

    def test_limits_outside_the_record_fail(self):
        t = np.linspace(0, 3 * PERIOD, 300)
        with self.assertRaises(MeasureError):
            measure.cycle_means(t, np.ones_like(t), 2, 2)

    def test_whole_cycles_inside_a_span(self):
        self.assertEqual(measure.whole_cycles(3.4 * PERIOD, 80.0 * PERIOD), (4, 76))
        self.assertEqual(measure.whole_cycles(3.0 * PERIOD, 79.9 * PERIOD), (3, 76))


class Edges(unittest.TestCase):
    def test_gate_pulses_for_both_polarities(self):
        print("edges: gate pulses at half of vout")
        t = records.irregular_time(3 * PERIOD, 0.05e-9, 0.3e-9, seed=2)
        shape = records.pulse_shape(t, [40e-9, 200e-9], [90e-9, 230e-9])
        vout = 2.0 + 0.5 * t / t[-1]
        n = measure.gate_pulses(t, vout * shape, vout, on_high=True)
        p = measure.gate_pulses(t, vout * (1 - shape), vout, on_high=False)
        expected = [[40e-9, 90e-9], [200e-9, 230e-9]]
        np.testing.assert_allclose(n, expected, atol=0.02e-9)
        np.testing.assert_allclose(p, expected, atol=0.02e-9)

    def test_pulse_open_at_the_start_is_dropped(self):
        t = np.linspace(0, 300e-9, 3001)
        shape = records.pulse_shape(t, [-10e-9, 150e-9], [30e-9, 200e-9])
        pulses = measure.gate_pulses(t, 2.5 * shape, np.full_like(t, 2.5), on_high=True)
        np.testing.assert_allclose(pulses, [[150e-9, 200e-9]], atol=1e-12)

    def test_conducting_cycle_is_the_cycle_of_turn_off(self):
        pulses = np.array([[0.9, 1.2], [2.1, 2.4]]) * PERIOD
        np.testing.assert_array_equal(measure.conducting_cycles(pulses), [1, 2])


class Power(unittest.TestCase):
    def record(self, sign=1.0):
        t = records.irregular_time(30 * PERIOD, 0.1e-9, 2e-9, seed=11)
        wt = 2 * math.pi * F0 * t
        vout = np.full_like(t, 2.5)
        iload = np.full_like(t, 5e-3)
        ac = 1.25 - 1.5 * np.cos(wt)
        # 12.5 mW out; 1.5 V times the in-phase 19.61 mA, halved, is 14.706 mW in, so 85 %
        in_phase = 2 * 12.5e-3 / 0.85 / 1.5
        iac = sign * (-in_phase * np.cos(wt) + 30e-3 * np.sin(wt))
        return t, vout, iload, ac, iac

    def test_pce_known_answer(self):
        print("power: PCE of 85 % over whole cycles")
        t, vout, iload, ac, iac = self.record()
        self.assertAlmostEqual(measure.pce(t, vout, iload, ac, iac, 3, 20), 85.0, delta=0.05)

    def test_pce_with_reversed_input_fails(self):
        t, vout, iload, ac, iac = self.record(sign=-1.0)
        with self.assertRaises(MeasureError):
            measure.pce(t, vout, iload, ac, iac, 3, 20)


class Sequence(unittest.TestCase):
    def test_active_and_acquire_lengths(self):
        print("sequence: ACTIVE 16 and ACQUIRE 64 cycles after a brown-out")
        t = records.irregular_time(150 * PERIOD, 0.5e-9, 3e-9, seed=4)
        vout = 1.2 + 1.5 * (1 - np.exp(-t / (30 * PERIOD)))
        step = records.ramp_step
        # A first attempt is cut short by a brown-out at cycle 30
        act = vout * (step(t, 5.2 * PERIOD) - step(t, 30.0 * PERIOD) + step(t, 40.6 * PERIOD))
        acq = vout * (step(t, 21.2 * PERIOD) - step(t, 30.0 * PERIOD) + step(t, 56.6 * PERIOD))
        ready = vout * step(t, 120.6 * PERIOD)
        times = measure.sequence_times(t, act, acq, ready, vout)
        np.testing.assert_allclose(np.array(times) * F0, [40.6, 56.6, 120.6], atol=0.005)
        active, acquire = measure.phase_lengths(*times)
        self.assertAlmostEqual(active, 16.0, delta=0.01)
        self.assertAlmostEqual(acquire, 64.0, delta=0.01)

    def test_no_ready_fails(self):
        t = np.linspace(0, 20 * PERIOD, 2000)
        vout = np.full_like(t, 2.5)
        with self.assertRaises(MeasureError):
            measure.sequence_times(t, vout, vout, np.zeros_like(t), vout)

    def test_unpowered_logic_gives_no_edge(self):
        t = np.linspace(0, 20 * PERIOD, 2000)
        vout = np.full_like(t, 0.1)
        noise = 0.1 * (1 + np.sin(2 * math.pi * F0 * t))
        self.assertEqual(len(measure.logic_rises(t, noise, vout)), 0)

    def test_outputs_floating_while_vout_rises_give_no_edge(self):
        print("sequence: outputs floating at 0.56 of vout below 0.8 V are not edges")
        t = records.irregular_time(150 * PERIOD, 0.5e-9, 3e-9, seed=5)
        vout = 2.7 * (1 - np.exp(-t / (40 * PERIOD)))
        step = records.ramp_step
        # Unpowered, every output sits at 0.56 of vout until the logic rail pulls it low at cycle 12
        floating = 0.56 * vout * (1 - step(t, 12.0 * PERIOD))
        act = floating + vout * step(t, 40.6 * PERIOD)
        acq = floating + vout * step(t, 56.6 * PERIOD)
        ready = floating + vout * step(t, 120.6 * PERIOD)
        self.assertLess(vout[t < 12 * PERIOD].max(), 1.0)
        times = measure.sequence_times(t, act, acq, ready, vout)
        np.testing.assert_allclose(np.array(times) * F0, [40.6, 56.6, 120.6], atol=0.005)


class Windows(unittest.TestCase):
    def everywhere(self, count):
        return np.arange(count)

    def test_settled_window_opens_after_ten_cycles(self):
        print("windows: a settled hold opens at its eleventh whole cycle")
        t, vout, iload = settled_hold(80, 500)
        first, reason = measure.find_window(t, vout, iload, self.everywhere(80), self.everywhere(80),
                                            (3.4 * PERIOD, 80 * PERIOD))
        self.assertEqual(first, 14, reason)

    def test_drifting_window_fails(self):
        print("windows: vout falling 2 mV a cycle never opens a window")
        t, vout, iload = settled_hold(80, 500, slope=-2e-3)
        first, reason = measure.find_window(t, vout, iload, self.everywhere(80), self.everywhere(80),
                                            (0, 80 * PERIOD))
        self.assertIsNone(first)
        self.assertIn("drift", reason)

    def test_window_opens_once_drift_stops(self):
        # 3 mV a cycle until cycle 40: cycle 38 is 4.5 mV above the flat value, cycle 37 7.5 mV
        t, vout, iload = settled_hold(90, 500, slope=-3e-3, stop_cycle=40)
        first, reason = measure.find_window(t, vout, iload, self.everywhere(90), self.everywhere(90),
                                            (0, 90 * PERIOD))
        self.assertEqual(first, 48, reason)

    def test_energy_rule_against_load(self):
        print("windows: 0.4 mV a cycle passes at 500 ohm (0.57 %), fails at 2 kohm (2.3 %)")
        t, vout, iload = settled_hold(80, 500, slope=-0.4e-3)
        first, reason = measure.find_window(t, vout, iload, self.everywhere(80), self.everywhere(80),
                                            (0, 80 * PERIOD))
        self.assertEqual(first, 10, reason)
        t, vout, iload = settled_hold(80, 2000, slope=-0.4e-3)
        first, reason = measure.find_window(t, vout, iload, self.everywhere(80), self.everywhere(80),
                                            (0, 80 * PERIOD))
        self.assertIsNone(first)
        self.assertIn("energy", reason)

    def test_missing_conduction_slides_the_window(self):
        print("windows: a missed conduction moves the window past it")
        t, vout, iload = settled_hold(80, 500)
        all_cycles = self.everywhere(80)
        without_20 = np.delete(all_cycles, 20)
        without_25 = np.delete(all_cycles, 25)
        span = (0, 80 * PERIOD)
        self.assertEqual(measure.find_window(t, vout, iload, without_20, all_cycles, span)[0], 31)
        self.assertEqual(measure.find_window(t, vout, iload, all_cycles, without_25, span)[0], 36)

    def test_short_hold_fails(self):
        t, vout, iload = settled_hold(80, 500)
        first, reason = measure.find_window(t, vout, iload, self.everywhere(80), self.everywhere(80),
                                            (0, 29.5 * PERIOD))
        self.assertIsNone(first)
        self.assertIn("fewer than 30", reason)

    def test_holds_after_ready(self):
        t = np.linspace(0, 100 * PERIOD, 20001)
        target = np.interp(t * F0, [0, 40, 50, 70, 75, 100], [1.7, 1.7, 1.5, 1.5, 1.2, 1.2])
        spans = measure.holds(t, target, 1.7, 10 * PERIOD)
        np.testing.assert_allclose(np.array(spans) * F0, [[10, 40.05]], atol=0.01)
        spans = measure.holds(t, target, 1.5, 10 * PERIOD)
        np.testing.assert_allclose(np.array(spans) * F0, [[49.95, 70.025]], atol=0.01)
        self.assertEqual(measure.holds(t, target, 1.5, 80 * PERIOD), [])


class TurnOff(unittest.TestCase):
    def check(self, side, error):
        t, gate, vout, ac, iac, offs, zeros = records.turn_off_record(side, [error, error])
        errors, kinds, pulses = measure.turn_off_errors(t, gate, vout, ac, iac, side, 0.0)
        self.assertEqual(len(errors), 2)
        np.testing.assert_allclose(pulses[:, 1], offs, atol=0.02e-9)
        np.testing.assert_allclose(errors, abs(error), atol=0.2e-9)
        self.assertEqual(kinds, ["late" if error > 0 else "early"] * 2)

    def test_known_errors_with_feedthrough(self):
        for side in ("n", "p"):
            for error in (1e-9, 3e-9, 6e-9, -1e-9, -3e-9, -6e-9):
                with self.subTest(side=side, error=error):
                    print(f"turn-off: M{side.upper()} {abs(error) * 1e9:.0f} ns "
                          f"{'late' if error > 0 else 'early'} with 1 mA feedthrough")
                    self.check(side, error)

    def test_worst_in_either_order(self):
        print("turn-off: worst of unequal cycles in both orders")
        for side in ("n", "p"):
            for errors in ([1e-9, -4e-9, 2e-9], [-4e-9, 2e-9, 1e-9], [2e-9, 1e-9, 5e-9]):
                with self.subTest(side=side, errors=errors):
                    t, gate, vout, ac, iac, _, _ = records.turn_off_record(side, errors)
                    found, _, _ = measure.turn_off_errors(t, gate, vout, ac, iac, side, 0.0)
                    self.assertAlmostEqual(np.nanmax(found), max(map(abs, errors)), delta=0.2e-9)

    def test_pulses_before_the_start_are_left_out(self):
        t, gate, vout, ac, iac, offs, _ = records.turn_off_record("n", [5e-9, 1e-9, 2e-9])
        found, _, pulses = measure.turn_off_errors(t, gate, vout, ac, iac, "n", offs[0] + 10e-9)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(np.nanmax(found), 2e-9, delta=0.2e-9)

    def test_gate_pulse_without_forward_current_counts_whole(self):
        print("turn-off: a pulse with no forward current is all error")
        t = np.linspace(0, 2 * PERIOD, 20001)
        shape = records.pulse_shape(t, [30e-9], [70e-9])
        vout = np.full_like(t, 2.5)
        iac = 2e-3 * shape
        found, kinds, _ = measure.turn_off_errors(t, 2.5 * shape, vout, np.zeros_like(t), iac, "n", 0)
        self.assertEqual(kinds, ["no forward current"])
        self.assertAlmostEqual(found[0], 40e-9, delta=0.02e-9)

    def test_feedthrough_alone_does_not_read_as_late(self):
        # 3 ns early with the switch current gone in 0.1 ns and 1 % left at the pin: the feedthrough
        # pulls the pin current through zero just after t_off, which a search for the first zero
        # after t_off would take as an error of about 0.5 ns
        t, gate, vout, ac, iac, offs, zeros = records.turn_off_record("n", [-3e-9], decay=0.1e-9,
                                                                      share=0.01)
        after = (t > offs[0]) & (t < offs[0] + 5e-9)
        self.assertTrue(np.any(iac[after] > 0))
        found, _, _ = measure.turn_off_errors(t, gate, vout, ac, iac, "n", 0)
        self.assertAlmostEqual(found[0], 3e-9, delta=0.2e-9)

    def test_feedthrough_on_the_falling_gate_before_t_off(self):
        # 1 ns early with 5 mA of feedthrough centred on t_off: the pin current crosses zero
        # while the gate is still falling towards t_off, which a search for a crossing before
        # t_off would take as a late turn-off of about 0 ns
        for side in ("n", "p"):
            with self.subTest(side=side):
                print(f"turn-off: M{side.upper()} 1 ns early with 5 mA feedthrough before t_off")
                t, gate, vout, ac, iac, offs, _ = records.turn_off_record(side, [-1e-9], feedthrough=5e-3)
                forward = -1.0 if side == "n" else 1.0
                before = (t > offs[0] - 0.5e-9) & (t < offs[0])
                self.assertTrue(np.any(forward * iac[before] < 0))
                found, kinds, _ = measure.turn_off_errors(t, gate, vout, ac, iac, side, 0)
                self.assertEqual(kinds, ["early"])
                self.assertAlmostEqual(found[0], 1e-9, delta=0.2e-9)


if __name__ == "__main__":
    unittest.main()
