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
from cocdoubler.loop import ar2_poles

ROOT = pathlib.Path(__file__).resolve().parent.parent
F0 = 6.78e6
CYCLES = 142
STEPS = (9e-6, 15e-6)
FIRST = (62, 102)
LOOPS = ["n_on", "n_off", "p_on", "p_off"]
NAMES = ["time", "target"] + LOOPS


def response(poles, count):
    """Free response with one or two modes, starting at 1."""
    k = np.arange(count)
    if len(poles) == 1:
        return poles[0] ** k
    first, second = poles
    if first == second:
        return (k + 1) * first ** k
    return np.real((first ** (k + 1) - second ** (k + 1)) / (first - second))


def loop_record(responses, noise=0.1e-3, seed=3):
    """Held differences that follow the given responses after each step.

    responses maps a loop to two (poles, size) pairs, one for each step; poles are the modes of
    the deviation and size its first value. Each held value changes once a cycle, at a fifth of
    the cycle, and keeps a settled level apart from the responses.
    """
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, CYCLES / F0, 1e-9)
    target = np.where((t >= STEPS[0]) & (t < STEPS[1]), 1.4, 1.5)
    columns = {"time": t, "target": target}
    cycle = np.floor(t * F0 - 0.2).astype(int)
    for index, name in enumerate(LOOPS):
        level = (index - 1.5) * 3e-3
        values = np.full(CYCLES + 1, level) + rng.normal(0.0, noise, CYCLES + 1)
        for first, end, (poles, size) in zip(FIRST, (FIRST[1] - 1, CYCLES + 1),
                                             responses.get(name, [([0.3], 0.0)] * 2)):
            values[first:end] += size * response(poles, end - first)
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
        poles = sorted(np.abs(ar2_poles(d)))
        self.assertAlmostEqual(poles[1], 0.9, delta=0.02)
        self.assertAlmostEqual(poles[0], 0.5, delta=0.1)

    def test_complex_pair(self):
        print("loop: AR(2) fit of a complex pair with noise")
        rng = np.random.default_rng(2)
        pole = polar(0.95, 20)
        d = 40e-3 * response([pole, pole.conjugate()], 120) + rng.normal(0.0, 0.1e-3, 120)
        poles = ar2_poles(d)
        self.assertAlmostEqual(np.abs(poles).max(), 0.95, delta=0.01)
        self.assertAlmostEqual(np.degrees(np.abs(np.angle(poles[0]))), 20, delta=1)

    def test_offset_is_absorbed(self):
        print("loop: AR(2) fit with a wrong settled value")
        d = 30e-3 * response([0.6], 20) + 2e-3
        self.assertAlmostEqual(np.abs(ar2_poles(d)).max(), 0.6, delta=1e-3)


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
        self.assertEqual(sorted(figures), ["pole", "settle_cycles"])
        self.assertAlmostEqual(figures["pole"], expected, delta=delta, msg=log)
        return figures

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
        print("loop: settling counted against the 2 mV band, worst in either order")
        # 64 mV at 0.5 leaves the band after 5 cycles, 20 mV at 0.7 after 7
        fast, slow = ([0.5], 64e-3), ([0.7], 20e-3)
        quiet = ([0.5], 8e-3)
        for order in ((slow, fast), (fast, slow)):
            figures = self.assert_pole({"n_on": [order[0], quiet], "p_off": [quiet, order[1]],
                                        "n_off": [quiet, quiet], "p_on": [quiet, quiet]},
                                       0.7, delta=0.03)
            self.assertEqual(figures["settle_cycles"], 7)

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
        print("loop: a loop that no step moves")
        code, figures, log = self.measure({"n_on": [([0.5], 30e-3), ([0.5], -30e-3)],
                                           "p_on": [([0.6], 40e-3), ([0.6], -40e-3)],
                                           "p_off": [([0.5], 10e-3), ([0.5], -10e-3)]})
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("n_off", log)

    def test_missing_garbled_and_stepless_records_fail(self):
        print("loop: missing, truncated, stepless and incomplete records")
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

        record = loop_record(good)
        record["target"] = np.full_like(record["time"], 1.5)
        records.write_raw(path, record, names=NAMES)
        code, figures, log = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertIn("never steps", log)

        records.write_raw(path, loop_record(good), names=[name for name in NAMES if name != "p_off"])
        code, figures, log = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertIn("p_off", log)


if __name__ == "__main__":
    unittest.main()
