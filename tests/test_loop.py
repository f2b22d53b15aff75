"""Loop post script on synthetic records"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

import records
from cocdoubler.loop import fit_poles

ROOT = pathlib.Path(__file__).resolve().parent.parent
F0 = 6.78e6
OMEGA = 2 * math.pi * F0
CYCLES = 130
KICKS = ((40.3, 1), (85.3, -1))
KICK_WIDTH = 10e-9
FIRST = (41, 86)
LOOPS = ["n_on", "n_off", "p_on", "p_off"]
NAMES = ["time", "kick", "ac", "tank", "vout", "gn", "gp"] + LOOPS + ["soff_n", "soff_p"]
VOUT = 2.7
SWING = 1.6
CONDUCTION = 25e-9
RESIDUAL = {"n": 0.7e-9, "p": 1.3e-9}


def response(poles, count):
    """Free response with one or two modes, starting at 1."""
    k = np.arange(count)
    if len(poles) == 1:
        return poles[0] ** k
    first, second = poles
    if first == second:
        return (k + 1) * first ** k
    return np.real((first ** (k + 1) - second ** (k + 1)) / (first - second))


def on_slope(swing):
    """How fast the free ac meets either rail, V/s."""
    return OMEGA * math.sqrt(swing ** 2 - (VOUT / 2) ** 2)


def switching(t, swing):
    """ac swinging about VOUT/2, each gate turning on exactly where ac meets its rail."""
    ac = VOUT / 2 + swing * np.cos(OMEGA * t)
    phase_n = math.acos(-VOUT / 2 / swing)
    phase_p = 2 * math.pi - math.acos(VOUT / 2 / swing)
    cycles = np.arange(CYCLES)
    ons_n = (cycles + phase_n / (2 * math.pi)) / F0
    ons_p = (cycles + phase_p / (2 * math.pi)) / F0
    gn = VOUT * records.pulse_shape(t, ons_n, ons_n + CONDUCTION, edge=0.6e-9)
    gp = VOUT - VOUT * records.pulse_shape(t, ons_p, ons_p + CONDUCTION, edge=0.6e-9)
    soff_n = VOUT * records.pulse_shape(t, ons_n, ons_n + CONDUCTION - RESIDUAL["n"], edge=0.6e-9)
    soff_p = VOUT * records.pulse_shape(t, ons_p, ons_p + CONDUCTION - RESIDUAL["p"], edge=0.6e-9)
    return ac, gn, gp, soff_n, soff_p


def loop_record(responses, noise=0.1e-3, seed=3, swing=SWING, kicks=KICKS):
    """Held differences that follow the given responses after each kick.

    responses maps a loop to two (poles, size) pairs, one for each kick; poles are the modes of
    the deviation and size its first value. A third item, a tuple of shares of size, is put
    ahead of the free response, as the kick takes a few cycles to reach the held value. Each held value changes once a cycle, at a fifth of
    the cycle, and keeps a settled level apart from the responses. ac and the gates switch
    exactly on time, with ac meeting each rail at on_slope(swing).
    """
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, CYCLES / F0, 0.5e-9)
    kick = np.zeros_like(t)
    for cycle, sign in kicks:
        start = cycle / F0
        kick += sign * records.pulse_shape(t, [start], [start + KICK_WIDTH], edge=0.5e-9)
    ac, gn, gp, soff_n, soff_p = switching(t, swing)
    columns = {"time": t, "kick": kick, "ac": ac, "tank": swing * np.cos(OMEGA * t),
               "vout": np.full_like(t, VOUT), "gn": gn, "gp": gp, "soff_n": soff_n,
               "soff_p": soff_p}
    cycle = np.floor(t * F0 - 0.2).astype(int)
    for index, name in enumerate(LOOPS):
        level = (index - 1.5) * 3e-3
        values = np.full(CYCLES + 1, level) + rng.normal(0.0, noise, CYCLES + 1)
        for first, end, (poles, size, *lead) in zip(FIRST, (FIRST[1] - 1, CYCLES + 1),
                                                    responses.get(name, [([0.3], 0.0)] * 2)):
            shape = np.concatenate([lead[0] if lead else [], response(poles, end - first)])
            values[first:end] += size * shape[:end - first]
        columns[name] = values[np.clip(cycle, 0, CYCLES)]
    return columns


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "cocdoubler.loop"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise AssertionError(f"unparsed line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stderr


def polar(radius, degrees):
    return radius * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


class Fit(unittest.TestCase):
    def test_real_pair(self):
        print("loop: AR(2) fit of two real modes with noise")
        rng = np.random.default_rng(1)
        d = 40e-3 * response([0.9, 0.5], 40) + rng.normal(0.0, 0.05e-3, 40)
        poles = sorted(np.abs(fit_poles(d, 0.5e-3)))
        self.assertAlmostEqual(poles[1], 0.9, delta=0.02)
        self.assertAlmostEqual(poles[0], 0.5, delta=0.1)

    def test_complex_pair(self):
        print("loop: AR(2) fit of a complex pair with noise")
        rng = np.random.default_rng(2)
        pole = polar(0.95, 20)
        d = 40e-3 * response([pole, pole.conjugate()], 120) + rng.normal(0.0, 0.1e-3, 120)
        poles = fit_poles(d, 0.5e-3)
        self.assertAlmostEqual(np.abs(poles).max(), 0.95, delta=0.01)
        self.assertAlmostEqual(np.degrees(np.abs(np.angle(poles[0]))), 20, delta=1)

    def test_single_mode_gives_no_larger_pole(self):
        print("loop: one mode in a short noisy response gives no spurious larger pole")
        rng = np.random.default_rng(4)
        for _ in range(20):
            d = 20e-3 * response([0.6], 8) + rng.normal(0.0, 0.1e-3, 8)
            self.assertAlmostEqual(np.abs(fit_poles(d, 0.5e-3)).max(), 0.6, delta=0.03)

    def test_offset_is_absorbed(self):
        print("loop: AR(2) fit with a wrong settled value")
        d = 30e-3 * response([0.6], 20) + 2e-3
        self.assertAlmostEqual(np.abs(fit_poles(d, 0.5e-3)).max(), 0.6, delta=1e-3)


class Record(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="loop_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def measure(self, responses, **options):
        records.write_raw(self.folder / "loop.raw", loop_record(responses, **options), names=NAMES)
        return run(self.folder)

    def assert_pole(self, responses, expected, delta=0.03):
        code, figures, log = self.measure(responses)
        self.assertEqual(code, 0, log)
        self.assertEqual(sorted(figures), ["pole", "sample_residual_n_ns",
                                           "sample_residual_p_ns", "settle_cycles"])
        self.assertAlmostEqual(figures["pole"], expected, delta=delta, msg=log)
        return figures

    def test_sample_residual(self):
        print("loop: each gate's half-swing 0.7 and 1.3 ns after its turn-off sample opens")
        figures = self.assert_pole({"n_on": [([0.5], 30e-3), ([0.5], -30e-3)],
                                    "n_off": [([0.6], -20e-3), ([0.6], 20e-3)],
                                    "p_on": [([0.6], 40e-3), ([0.6], -40e-3)],
                                    "p_off": [([0.5], 10e-3), ([0.5], -10e-3)]}, 0.6)
        self.assertAlmostEqual(figures["sample_residual_n_ns"], 0.7, delta=0.05)
        self.assertAlmostEqual(figures["sample_residual_p_ns"], 1.3, delta=0.05)

    def test_real_poles(self):
        print("loop: real poles, 0.7 the largest")
        self.assert_pole({"n_on": [([0.5, 0.2], 30e-3), ([0.5, 0.2], -30e-3)],
                          "n_off": [([0.7, 0.3], -20e-3), ([0.6], 20e-3)],
                          "p_on": [([0.6], 40e-3), ([0.55, 0.1], -40e-3)],
                          "p_off": [([0.65], 10e-3), ([0.4], -10e-3)]}, 0.7)

    def test_complex_poles(self):
        print("loop: a complex pair of 0.8 at 30 degrees")
        pair = [polar(0.8, 30), polar(0.8, -30)]
        self.assert_pole({"n_on": [([0.5], 30e-3), ([0.5], -30e-3)],
                          "n_off": [([0.6], -20e-3), ([0.6], 20e-3)],
                          "p_on": [(pair, 60e-3), (pair, -60e-3)],
                          "p_off": [([0.5], 10e-3), ([0.5], -10e-3)]}, 0.8)

    def test_slow_pole(self):
        print("loop: a real pole of 0.95 in a small response")
        self.assert_pole({"n_on": [([0.5], 30e-3), ([0.5], -30e-3)],
                          "n_off": [([0.95], 6e-3), ([0.95], -6e-3)],
                          "p_on": [([0.6], 40e-3), ([0.6], -40e-3)],
                          "p_off": [([0.5], 10e-3), ([0.5], -10e-3)]}, 0.95, delta=0.02)

    def test_fit_starts_at_peak(self):
        print("loop: a response that builds up over two cycles is fitted from its peak")
        rise = (0.1, 0.6)
        self.assert_pole({"n_on": [([0.5], 30e-3), ([0.5], -30e-3)],
                          "n_off": [([0.6], -20e-3), ([0.6], 20e-3)],
                          "p_on": [([0.75], 60e-3, rise), ([0.75], -60e-3, rise)],
                          "p_off": [([0.5], 10e-3), ([0.5], -10e-3)]}, 0.75, delta=0.02)

    def test_worst_in_either_order(self):
        print("loop: the worst pole first in one loop, last in another")
        slow = [polar(0.85, 25), polar(0.85, -25)]
        first = {"n_on": [(slow, 50e-3), ([0.5], -30e-3)],
                 "n_off": [([0.6], -20e-3), ([0.6], 20e-3)],
                 "p_on": [([0.5], 40e-3), ([0.5], -40e-3)],
                 "p_off": [([0.5], 10e-3), ([0.75], -10e-3)]}
        self.assert_pole(first, 0.85)
        last = {"n_on": [([0.5], 30e-3), ([0.75], -30e-3)],
                "n_off": [([0.6], -20e-3), ([0.6], 20e-3)],
                "p_on": [([0.5], 40e-3), ([0.5], -40e-3)],
                "p_off": [([0.5], 10e-3), (slow, -50e-3)]}
        self.assert_pole(last, 0.85)

    def test_settle_cycles(self):
        print("loop: settling counted against each loop's band, worst in either order")
        # The turn-on band is 0.1 ns at 36.6 mV/ns and the turn-off band 3 mV. 64 mV at 0.5 leaves
        # the turn-on band after 5 cycles, 30 mV at 0.7 the turn-off band after 7.
        fast, slow = ([0.5], 64e-3), ([0.7], 30e-3)
        quiet = ([0.5], 8e-3)
        slow_last = {"n_on": [fast, quiet], "p_off": [quiet, slow],
                     "n_off": [quiet, quiet], "p_on": [quiet, quiet]}
        slow_first = {"n_off": [slow, quiet], "p_on": [quiet, fast],
                      "n_on": [quiet, quiet], "p_off": [quiet, quiet]}
        for responses in (slow_last, slow_first):
            figures = self.assert_pole(responses, 0.7, delta=0.03)
            self.assertEqual(figures["settle_cycles"], 7)

    def test_turn_on_band_follows_slope(self):
        print("loop: the turn-on band is a time, so it doubles with ac's slope")
        # 64 mV at 0.8 leaves 3.66 mV (36.6 mV/ns) after 13 cycles and 7.32 mV after 10
        responses = {"n_on": [([0.8], 64e-3), ([0.5], -8e-3)], "n_off": [([0.5], 8e-3)] * 2,
                     "p_on": [([0.5], 8e-3)] * 2, "p_off": [([0.5], 8e-3)] * 2}
        self.assertAlmostEqual(on_slope(2.185) / on_slope(SWING), 2.0, delta=0.01)
        for swing, cycles in ((SWING, 13), (2.185, 10)):
            records.write_raw(self.folder / "loop.raw", loop_record(responses, swing=swing), names=NAMES)
            code, figures, log = run(self.folder)
            self.assertEqual(code, 0, log)
            self.assertEqual(figures["settle_cycles"], cycles, log)
            self.assertAlmostEqual(figures["pole"], 0.8, delta=0.03)

    def test_ringing_loop_fails(self):
        print("loop: a loop still ringing at the end of the record")
        ring = [polar(0.99, 30), polar(0.99, -30)]
        code, figures, log = self.measure({"n_on": [([0.5], 30e-3), ([0.5], -30e-3)],
                                           "n_off": [([0.6], -20e-3), ([0.6], 20e-3)],
                                           "p_on": [([0.6], 40e-3), (ring, -60e-3)],
                                           "p_off": [([0.5], 10e-3), ([0.5], -10e-3)]})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("p_on moves", log)

    def test_quiet_loop_fails(self):
        print("loop: a loop that no kick moves")
        code, figures, log = self.measure({"n_on": [([0.5], 30e-3), ([0.5], -30e-3)],
                                           "p_on": [([0.6], 40e-3), ([0.6], -40e-3)],
                                           "p_off": [([0.5], 10e-3), ([0.5], -10e-3)]})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("n_off", log)

    def test_missing_garbled_and_kickless_records_fail(self):
        print("loop: missing, truncated, kickless and incomplete records")
        code, figures, _ = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

        good = {"n_on": [([0.5], 30e-3), ([0.5], -30e-3)], "n_off": [([0.6], -20e-3), ([0.6], 20e-3)],
                "p_on": [([0.6], 40e-3), ([0.6], -40e-3)], "p_off": [([0.5], 10e-3), ([0.5], -10e-3)]}
        path = self.folder / "loop.raw"
        records.write_raw(path, loop_record(good), names=NAMES)
        path.write_bytes(path.read_bytes()[:-5000])
        code, figures, log = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("cut short", log)

        records.write_raw(path, loop_record(good, kicks=()), names=NAMES)
        code, figures, log = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertIn("never kicked", log)

        records.write_raw(path, loop_record(good, kicks=((4.3, 1), (85.3, -1))), names=NAMES)
        code, figures, log = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertIn("before the loops can lock", log)

        records.write_raw(path, loop_record(good), names=[name for name in NAMES if name != "p_off"])
        code, figures, log = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertIn("p_off", log)


if __name__ == "__main__":
    unittest.main()
