"""Trim bench measurement tests"""

import math
import pathlib
import tempfile
import unittest

import numpy as np

import records
from cocdoubler import tank, trim
from cocdoubler.measure import F0, MeasureError

PERIOD = 1 / F0


class Share(unittest.TestCase):
    def test_known_places_in_either_direction(self):
        print("share: NMOS and PMOS ranges")
        np.testing.assert_allclose(trim.share_used([0.1, 0.3, 0.5, 0.9], 0.1, 0.9), [-1, -0.5, 0, 1])
        np.testing.assert_allclose(trim.share_used([3.0, 2.75, 2.0], 3.0, 2.0), [-1, -0.5, 1])

    def test_empty_range_fails(self):
        with self.assertRaises(MeasureError):
            trim.share_used(0.5, 0.4, 0.4)
        with self.assertRaises(MeasureError):
            trim.share_used(0.5, math.nan, 0.9)


class Range(unittest.TestCase):
    control = np.linspace(0, 3.05, 129)

    def test_nmos_source_is_off_with_its_control_high(self):
        print("range: ends by polarity")
        level = 0.1 + 0.8 / (1 + np.exp((self.control - 1.6) / 0.1))
        empty, full = trim.source_range(self.control, level, 0.0, empty_at_high=True)
        self.assertAlmostEqual(empty, level[-1])
        self.assertAlmostEqual(full, level[0])
        self.assertLess(empty, 0.11)
        self.assertGreater(full, 0.89)

    def test_pmos_source_is_off_with_its_control_low(self):
        level = 3.0 - 1.0 / (1 + np.exp(-(self.control - 1.5) / 0.1))
        empty, full = trim.source_range(self.control, level, 3.05, empty_at_high=False)
        self.assertAlmostEqual(empty, level[0])
        self.assertAlmostEqual(full, level[-1])

    def test_wrong_polarity_fails(self):
        level = 0.1 + 0.8 / (1 + np.exp((self.control - 1.6) / 0.1))
        with self.assertRaises(MeasureError):
            trim.source_range(self.control, level, 0.0, empty_at_high=False)

    def test_garbled_sweeps_fail(self):
        level = np.linspace(0.9, 0.1, self.control.size)
        with self.assertRaises(MeasureError):
            trim.source_range(self.control[:-1], level, 0.0, True)
        with self.assertRaises(MeasureError):
            trim.source_range(self.control[::-1], level, 0.0, True)
        broken = level.copy()
        broken[40] = math.nan
        with self.assertRaises(MeasureError):
            trim.source_range(self.control, broken, 0.0, True)
        with self.assertRaises(MeasureError):
            trim.source_range(self.control, np.linspace(0.12, 0.1, self.control.size), 0.0, True)


class Lock(unittest.TestCase):
    cycles = np.arange(16)

    def ringing(self, level, start, pole, period):
        angle = 2 * math.pi / period
        return level + (start - level) * pole ** self.cycles * np.cos(angle * self.cycles)

    def test_ringing_loop_from_either_side(self):
        print("lock: ringing, creeping and unsettled loops")
        for start in (0.75, 0.05):
            level, pole = trim.lock_point(self.ringing(0.42, start, 0.9, 12))
            self.assertAlmostEqual(level, 0.42, places=6)
            self.assertAlmostEqual(pole, 0.9, places=6)
        self.assertAlmostEqual(trim.lock_point(self.ringing(-0.2, 0.4, 0.97, 13))[0], -0.2, places=6)

    def test_creeping_loop(self):
        # The plain mean of these cycles is 0.12 short of the lock, which the fit must not be
        used = 0.37 - 0.3 * 0.85 ** self.cycles
        self.assertGreater(0.37 - used.mean(), 0.1)
        level, pole = trim.lock_point(used)
        self.assertAlmostEqual(level, 0.37, places=6)

    def test_loop_creeping_too_slowly_fails(self):
        with self.assertRaises(trim.Unsettled):
            trim.lock_point(0.37 - 0.3 * 0.99 ** self.cycles)

    def test_growing_or_sustained_ringing_fails(self):
        with self.assertRaises(MeasureError):
            trim.lock_point(self.ringing(0.1, 0.2, 1.05, 10))
        with self.assertRaises(MeasureError):
            trim.lock_point(self.ringing(0.1, 0.2, 1.0, 10))

    def test_loop_that_is_not_second_order_fails(self):
        rng = np.random.default_rng(5)
        with self.assertRaises(MeasureError):
            trim.lock_point(0.2 + 0.2 * rng.standard_normal(16))

    def test_short_or_broken_window_fails(self):
        with self.assertRaises(MeasureError):
            trim.lock_point([0.1] * 6)
        broken = self.ringing(0.42, 0.7, 0.9, 12)
        broken[5] = math.nan
        with self.assertRaises(MeasureError):
            trim.lock_point(broken)


class Slopes(unittest.TestCase):
    """ac falls to vss and rises to vout on straight edges of known slope in each cycle."""

    vout = 3.05

    def record(self, falls, rises):
        t = records.irregular_time(len(falls) * PERIOD, 0.05e-9, 0.5e-9, seed=5)
        ac = np.full_like(t, self.vout / 2)
        for k, (fall, rise) in enumerate(zip(falls, rises)):
            begin = k * PERIOD
            down = (t >= begin + 10e-9) & (t < begin + 80e-9)
            ac[down] = np.maximum(self.vout / 2 - fall * (t[down] - begin - 10e-9), -0.2)
            up = (t >= begin + 80e-9) & (t < begin + PERIOD)
            ac[up] = np.minimum(-0.2 + rise * (t[up] - begin - 80e-9), self.vout + 0.2)
        return t, ac, np.full_like(t, self.vout)

    def test_gentlest_of_each_side_in_either_order(self):
        print("slopes: known approach slopes")
        for order in (slice(None), slice(None, None, -1)):
            falls = np.array([150e6, 120e6, 180e6, 150e6])[order]
            rises = np.array([90e6, 100e6, 60e6, 110e6])[order]
            t, ac, vout = self.record(falls, rises)
            n, p = trim.approach_slopes(t, ac, vout, 0, 4)
            self.assertAlmostEqual(n / 120e6, 1, delta=0.01)
            self.assertAlmostEqual(p / 60e6, 1, delta=0.01)

    def test_missing_approach_fails(self):
        t, ac, vout = self.record([150e6] * 4, [90e6] * 4)
        ac[(t > 2 * PERIOD) & (t < 3 * PERIOD)] = self.vout / 2
        with self.assertRaises(MeasureError):
            trim.approach_slopes(t, ac, vout, 0, 4)


class Pulses(unittest.TestCase):
    def gate(self, ons, offs, cycles=8):
        t = records.irregular_time(cycles * PERIOD, 0.05e-9, 0.5e-9, seed=4)
        vout = np.full_like(t, 3.05)
        return t, vout * records.pulse_shape(t, ons, offs), vout

    def test_one_pulse_each_cycle_passes(self):
        print("pulses: one a cycle")
        ons = (np.arange(8) + 0.08) * PERIOD
        t, gate, vout = self.gate(ons, ons + 40e-9)
        trim.single_pulses(t, gate, vout, True, 2, 5)
        trim.single_pulses(t, vout - gate, vout, False, 2, 5)

    def test_missing_or_extra_pulse_fails(self):
        ons = (np.arange(8) + 0.08) * PERIOD
        keep = np.arange(8) != 4
        t, gate, vout = self.gate(ons[keep], ons[keep] + 40e-9)
        with self.assertRaises(MeasureError):
            trim.single_pulses(t, gate, vout, True, 2, 5)
        extra = np.sort(np.concatenate([ons, [4.6 * PERIOD]]))
        t, gate, vout = self.gate(extra, extra + 20e-9)
        with self.assertRaises(MeasureError):
            trim.single_pulses(t, gate, vout, True, 2, 5)


class Trip(unittest.TestCase):
    log = """Circuit: cocdoubler offset-source trim bench
supply = 2.7
trip_n_at_low = 2.7
trip_n_at_high = 7.00988E-09
trip_n_low = -0.213379
trip_n_high = -0.21333
trip_p_at_low = 6.96025E-09
trip_p_at_high = 2.7
trip_p_low = 2.92041
trip_p_high = 2.92046
"""

    def test_offsets_of_both_comparators(self):
        print("trip: offsets from the bisection echoes")
        figures, missing = trim.measure_offsets(self.log)
        self.assertEqual(missing, {})
        self.assertAlmostEqual(figures["offset_n_mv"], -213.3545, places=3)
        self.assertAlmostEqual(figures["offset_p_mv"], 220.435, places=3)

    def test_search_that_never_crossed_fails(self):
        for below, above in ((2.7, 2.7), (0.0, 0.0), (0.0, 2.7)):
            with self.assertRaises(MeasureError):
                trim.bisected_trip(below, above, -0.2134, -0.2133, 2.7, high_below=True)
        with self.assertRaises(MeasureError):
            trim.bisected_trip(2.7, 0.0, 2.9204, 2.9205, 2.7, high_below=False)
        self.assertAlmostEqual(trim.bisected_trip(0.0, 2.7, 2.9204, 2.9205, 2.7, high_below=False), 2.92045)

    def test_open_bracket_fails(self):
        with self.assertRaises(MeasureError):
            trim.bisected_trip(2.7, 0.0, -0.6, 0.2, 2.7, high_below=True)
        with self.assertRaises(MeasureError):
            trim.bisected_trip(2.7, 0.0, -0.2133, -0.2134, 2.7, high_below=True)

    def test_missing_repeated_or_garbled_lines_fail(self):
        for broken in (self.log.replace("trip_n_low = -0.213379\n", ""),
                       self.log + "trip_n_low = -0.2\n",
                       self.log.replace("trip_n_high = -0.21333", "trip_n_high = -0.21a33"),
                       self.log.replace("supply = 2.7", "supply = nan")):
            figures, missing = trim.measure_offsets(broken)
            self.assertIn("offset_n_mv", missing)
            self.assertNotIn("offset_n_mv", figures)


class Draw(unittest.TestCase):
    def test_changed_draw_fails(self):
        print("draw: passes must share the sample")
        first = {"n_on": (0.111, 0.8876), "p_on": (2.9927, 1.7955)}
        trim.same_draw(first, dict(first))
        with self.assertRaises(MeasureError):
            trim.same_draw(first, {"n_on": (0.111, 0.8876), "p_on": (2.9927, 1.7961)})


class Compliance(unittest.TestCase):
    def test_bias_input_headroom(self):
        print("compliance: bias output headroom")
        trim.compliance(np.array([1.93, 1.92, 1.94]))
        with self.assertRaises(MeasureError):
            trim.compliance(np.array([1.93, 0.31, 1.94]))

    def test_stopped_bias_fails(self):
        print("compliance: bias block running")
        trim.bias_running(np.array([1.19, 1.18, 1.2]))
        with self.assertRaises(MeasureError):
            trim.bias_running(np.array([1.19, 0.02, 1.2]))
        with self.assertRaises(MeasureError):
            trim.bias_running(np.array([]))


class Edge(unittest.TestCase):
    """A whole edge from synthetic records: known reference levels give known shares."""

    places = {"xcn.ron": 0.45, "xcn.roff": -0.2, "xcp.ron": 0.15, "xcp.roff": -0.6}
    controls = {"xcn.ron": "xcn.ctlon", "xcn.roff": "xcn.ctloff", "xcp.ron": "xcp.ctlon", "xcp.roff": "xcp.ctloff"}

    def write(self, folder, cycles=trim.FIT_FIRST + trim.FIT_CYCLES):
        vout = 3.05
        control = np.linspace(0, vout, 129)
        rising = 1 / (1 + np.exp(-(control - 1.5) / 0.1))
        ranges = {"xcn.ron": (0.11, 0.89), "xcn.roff": (0.056, 0.38), "xcp.ron": (2.99, 1.80),
                  "xcp.roff": (3.02, 2.54)}
        columns = {"v(v-sweep)": control, "v(sweep)": control, "v(vout)": np.full_like(control, vout),
                   "v(vref)": np.full_like(control, 1.19), "v(ibn)": np.full_like(control, 1.93), "v(ibp)": np.full_like(control, 1.92)}
        for node, (empty, full) in ranges.items():
            # An NMOS-channel source turns off with its control high, a PMOS-channel one low
            share = 1 - rising if node.startswith("xcn") else rising
            columns[f"v({node})"] = empty + (full - empty) * share
        names = list(columns)
        records.write_raw(folder / "steep-range.raw", columns, names)

        # Reference levels ring towards their lock and ripple within each cycle
        t = records.irregular_time((cycles + 0.2) * PERIOD, 0.1e-9, 0.6e-9, seed=9)
        ripple = np.sin(2 * math.pi * F0 * t)
        ringing = 0.3 * 0.9 ** (t * F0) * np.cos(2 * math.pi * t * F0 / 11)
        columns = {"time": t, "v(vout)": np.full_like(t, vout), "v(vref)": np.full_like(t, 1.19)}
        ons = (np.arange(cycles) + 0.08) * PERIOD
        columns["v(gn)"] = vout * records.pulse_shape(t, ons, ons + 40e-9)
        columns["v(gp)"] = vout * (1 - records.pulse_shape(t, ons + 70e-9, ons + 110e-9))
        for node, (empty, full) in ranges.items():
            level = empty + (full - empty) * (self.places[node] + ringing + 1) / 2
            columns[f"v({node})"] = level + 0.01 * ripple
            columns[f"v({self.controls[node]})"] = np.full_like(t, 1.5)
        records.write_raw(folder / "steep.raw", columns, list(columns))

    def test_known_shares_through_the_records(self):
        print("edge: shares from synthetic records")
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            self.write(folder)
            figures, missing, ends, _ = trim.measure_edge(folder, "steep")
        self.assertEqual(missing, {})
        for source, _, node, control in trim.SOURCES:
            self.assertAlmostEqual(figures[source], self.places[node], delta=5e-3)
            self.assertAlmostEqual(ends[control], 1.5)

    def test_short_or_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            self.write(folder, cycles=trim.FIT_FIRST + trim.FIT_CYCLES - 1)
            with self.assertRaises(MeasureError):
                trim.measure_edge(folder, "steep")
            (folder / "steep-range.raw").unlink()
            with self.assertRaises(OSError):
                trim.measure_edge(folder, "steep")


class Deck(unittest.TestCase):
    def test_models_seed_and_cells_come_first(self):
        print("deck: header, mismatch, seed and cells ahead of the bench")
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            netlist = folder / "cells.spice"
            netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in trim.CELLS))
            control = trim.lock_control(1, "gentle") + trim.offset_control()
            lines = trim.compose(folder, "trim.sp", "/h/header.spice", str(netlist), "17",
                                 control).read_text().splitlines()
        self.assertEqual(lines[1:6], [".include /h/header.spice", ".param MC_MM_SWITCH=1", ".option seed=17",
                                      f".include {netlist}", f".include {trim.TANK}"])
        self.assertEqual(lines[-1], ".end")
        self.assertLess(lines.index(".control"), lines.index("alterparam case = 1"))
        self.assertIn("tran 0.5n $&tend", lines)
        self.assertIn("write gentle.raw " + " ".join(trim.LOCK_VECTORS), lines)

    def test_blocks_missing_from_the_netlist_come_from_their_schematics(self):
        print("deck: a netlist with only the drawn channel gets the other blocks' schematics")
        with tempfile.TemporaryDirectory() as scratch:
            netlist = pathlib.Path(scratch) / "cells.spice"
            netlist.write_text(".SUBCKT channel_n ac ref vdd vss ib en acq vg out\n.ends\n")
            added = [path.name for path in trim.schematics_to_add(netlist)]
        self.assertEqual(added, ["channel_p.spice", "drv_n.spice", "drv_p.spice", "bias.spice"])

    def test_later_pass_starts_where_the_first_stopped(self):
        starts = {"xcn.ctlon": 1.51, "xcn.ctloff": 1.62, "xcp.ctlon": 1.73, "xcp.ctloff": 1.84}
        lines = trim.lock_control(0, "steep-2", starts)
        self.assertNotIn("reset", lines)
        for name, value in (("onn", 1.51), ("offn", 1.62), ("onp", 1.73), ("offp", 1.84)):
            self.assertIn(f"alter vstart{name} = {value:.6f}", lines)

    def test_missing_settings_fail(self):
        saved = {key: trim.os.environ.pop(key, None) for key in ("SIGNOFF_DIR", "SIGNOFF_SEED")}
        try:
            self.assertEqual(trim.main([]), 1)
        finally:
            for key, value in saved.items():
                if value is not None:
                    trim.os.environ[key] = value


class TankState(unittest.TestCase):
    def test_state_at_the_last_falling_zero(self):
        print("tank: state at the falling zero")
        t = np.linspace(0, 60 * PERIOD, 60 * 2000 + 1)
        phase = 2 * math.pi * F0 * t
        record = {"time": t, "tank": 1.6 * np.sin(phase + 0.3), "il": 0.05 * np.cos(phase + 0.3),
                  "ac": 1.6 * np.sin(phase + 0.3) + 1.5, "iout": np.full_like(t, 15e-3)}
        degrees, current, volts = tank.falling_zero_state(record)
        self.assertAlmostEqual(degrees, 180 - math.degrees(0.3), delta=0.05)
        self.assertAlmostEqual(current, -0.05, delta=1e-5)
        self.assertAlmostEqual(volts, 1.5, places=9)
        self.assertAlmostEqual(tank.output_current(record), 15e-3)

    def test_flat_tank_fails(self):
        t = np.linspace(0, 60 * PERIOD, 6001)
        flat = {"time": t, "tank": np.full_like(t, 0.2), "il": t * 0, "ac": t * 0, "iout": t * 0}
        with self.assertRaises(tank.TankError):
            tank.falling_zero_state(flat)


if __name__ == "__main__":
    unittest.main()
