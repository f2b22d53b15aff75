"""Turn-on sample post script on synthetic records"""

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

ROOT = pathlib.Path(__file__).resolve().parent.parent
F0 = 6.78e6
OMEGA = 2 * math.pi * F0
VOUT = 2.7
SWING = 1.6
LOCK_CYCLES = 10
LEVELS = [0, 1, -1, 2, -2, 3, -3]
NAMES = ["time", "ac", "tank", "vout", "gn", "gp", "lock", "step", "on_n", "on_p"]

# Phases where the free ac (VOUT/2 + SWING cos) falls through 0 and rises through VOUT
PHASE_N = math.acos(-VOUT / 2 / SWING)
PHASE_P = 2 * math.pi - math.acos(VOUT / 2 / SWING)
CONDUCTION = 25e-9


def free_ac(t):
    return VOUT / 2 + SWING * np.cos(OMEGA * t)


def onsample_record(lead_n=0.4e-9, lead_p=1.0e-9, centre_n=0.2e-9, centre_p=-0.3e-9,
                    step_cycles=16, keep=0.5, bias_n=None, bias_p=None, seed=5):
    """Both channels turning on with known errors; each held sample is ac a lead before the
    gate, shared into the hold a cycle at a time (keep is the share the hold keeps).

    Errors are positive early. Each step moves both turn-ons 1 ns later per level. bias adds a
    fixed amount to the samples of chosen levels.
    """
    rng = np.random.default_rng(seed)
    cycles = LOCK_CYCLES + step_cycles * len(LEVELS)
    t = np.arange(0.0, cycles / F0, 0.25e-9)
    ac = free_ac(t)
    gn = np.zeros_like(t)
    gp = np.full_like(t, VOUT)
    on = {"n": np.zeros_like(t), "p": np.zeros_like(t)}
    level_of = np.zeros(cycles)
    for index, level in enumerate(LEVELS):
        level_of[LOCK_CYCLES + index * step_cycles:LOCK_CYCLES + (index + 1) * step_cycles] = level
    biases = {"n": bias_n or {}, "p": bias_p or {}}
    held = {"n": 0.0, "p": 0.0}
    for k in range(cycles):
        level = level_of[k]
        for side, phase, centre, lead, reference in (("n", PHASE_N, centre_n, lead_n, 0.0),
                                                     ("p", PHASE_P, centre_p, lead_p, VOUT)):
            error = centre - 1e-9 * level + rng.normal(0.0, 0.03e-9)
            if k < LOCK_CYCLES:
                error = rng.uniform(-2e-9, 2e-9)
            t_on = (k + phase / (2 * math.pi)) / F0 - error
            sample = free_ac(t_on - lead) - reference + biases[side].get(int(level), 0.0)
            held[side] = keep * held[side] + (1 - keep) * sample
            on[side][t >= t_on + 3e-9] = held[side]

            # Switch clamps ac to its reference, then lets it go back to the free swing
            during = (t >= t_on) & (t < t_on + CONDUCTION)
            after = (t >= t_on + CONDUCTION) & (t < t_on + CONDUCTION + 10e-9)
            ac[during] = reference + (free_ac(t_on) - reference) * np.exp(-(t[during] - t_on) / 0.3e-9)
            ac[after] = free_ac(t[after]) + (reference - free_ac(t_on + CONDUCTION)) * np.exp(
                -(t[after] - t_on - CONDUCTION) / 1e-9)
            shape = records.pulse_shape(t, [t_on], [t_on + CONDUCTION], edge=0.6e-9)
            if side == "n":
                gn += VOUT * shape
            else:
                gp -= VOUT * shape

    lock = np.where(t < LOCK_CYCLES / F0, 1.0, 0.0)
    step = np.where(t < LOCK_CYCLES / F0, 0.0, level_of[np.minimum((t * F0).astype(int), cycles - 1)])
    return {"time": t, "ac": ac, "tank": SWING * np.cos(OMEGA * t), "vout": np.full_like(t, VOUT),
            "gn": gn, "gp": gp,
            "lock": lock, "step": step, "on_n": on["n"], "on_p": on["p"]}


def expected_crossings(lead, centre, reference, phase, bias):
    """Errors where the settled sample changes sign, by interpolation between levels."""
    points = []
    for level in sorted(LEVELS):
        error = centre - 1e-9 * level
        t_on = phase / (2 * math.pi) / F0 - error
        points.append((error, free_ac(t_on - lead) - reference + bias.get(level, 0.0)))
    found = []
    for (error_a, held_a), (error_b, held_b) in zip(points[:-1], points[1:]):
        if held_a * held_b < 0:
            found.append(error_a + (error_b - error_a) * held_a / (held_a - held_b))
    return found


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "cocdoubler.onsample"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise AssertionError(f"unparsed line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stderr


class OnSample(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="onsample_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def measure(self, **options):
        records.write_raw(self.folder / "onsample.raw", onsample_record(**options), names=NAMES)
        return run(self.folder)

    def test_known_answer(self):
        print("onsample: samples 0.4 ns (NMOS) and 1.0 ns (PMOS) ahead of the gate")
        code, figures, log = self.measure()
        self.assertEqual(code, 0, log)
        expected = {"on_zero_n_ns": -0.4, "on_early_n_ns": 3.2, "on_late_n_ns": -2.8,
                    "on_zero_p_ns": -1.0, "on_early_p_ns": 2.7, "on_late_p_ns": -3.3}
        self.assertEqual(sorted(figures), sorted(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=0.05, msg=f"{name}\n{log}")

    def test_sample_far_ahead(self):
        print("onsample: samples 2 ns and 2.5 ns ahead, a late lock")
        code, figures, log = self.measure(lead_n=2.0e-9, lead_p=2.5e-9)
        self.assertEqual(code, 0, log)
        self.assertAlmostEqual(figures["on_zero_n_ns"], -2.0, delta=0.05, msg=log)
        self.assertAlmostEqual(figures["on_zero_p_ns"], -2.5, delta=0.05, msg=log)

    def test_worst_crossing_in_either_order(self):
        print("onsample: two sign changes, the worse one early or late")
        # The biases flip the sample's sign at two levels on one side of the zero
        early_n, late_n = {-3: -0.25}, {2: 0.15, 3: 0.15}
        early_p, late_p = {-3: 0.25}, {2: -0.15, 3: -0.15}
        for bias_n, bias_p in ((early_n, late_p), (late_n, early_p)):
            code, figures, log = self.measure(bias_n=bias_n, bias_p=bias_p)
            self.assertEqual(code, 0, log)
            found_n = expected_crossings(0.4e-9, 0.2e-9, 0.0, PHASE_N, bias_n)
            found_p = expected_crossings(1.0e-9, -0.3e-9, VOUT, PHASE_P, bias_p)
            self.assertEqual(len(found_n), 2)
            self.assertEqual(len(found_p), 2)
            self.assertAlmostEqual(figures["on_zero_n_ns"], max(found_n, key=abs) * 1e9, delta=0.05)
            self.assertAlmostEqual(figures["on_zero_p_ns"], max(found_p, key=abs) * 1e9, delta=0.05)
            self.assertGreater(abs(figures["on_zero_n_ns"]), 0.6)
            self.assertGreater(abs(figures["on_zero_p_ns"]), 0.6)

    def test_one_sign_fails(self):
        print("onsample: a sample taken 5 ns ahead never changes sign")
        code, figures, log = self.measure(lead_n=5e-9, lead_p=5e-9)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("keeps one sign", log)

    def test_one_side_fails_alone(self):
        print("onsample: NMOS never changes sign, PMOS still gives its figures")
        code, figures, log = self.measure(lead_n=5e-9)
        self.assertEqual(code, 0, log)
        self.assertIn("MN not measured", log)
        self.assertEqual(sorted(figures), ["on_early_p_ns", "on_late_p_ns", "on_zero_p_ns"])
        self.assertAlmostEqual(figures["on_zero_p_ns"], -1.0, delta=0.05, msg=log)

    def test_slow_hold_fails(self):
        print("onsample: a hold that has not settled by the end of a step")
        code, figures, log = self.measure(keep=0.9)
        self.assertNotEqual(code, 0)
        self.assertIn("still moves", log)

    def test_hold_band_is_a_time(self):
        print("onsample: a hold still moving a few mV fails a band of 0.1 ns at 36.6 mV/ns")
        # Jumps of four to six levels (150 to 220 mV), keeping 0.85 a cycle, leave 18 to 26 mV
        # after 13 cycles, which move 4 to 7 mV over the last three.
        code, figures, log = self.measure(keep=0.85)
        self.assertNotEqual(code, 0)
        self.assertIn("still moves", log)
        self.assertIn("more than 3.7 mV (0.10 ns at 37 mV/ns)", log)

    def test_short_steps_fail(self):
        print("onsample: steps shorter than the settling and measuring cycles")
        code, figures, log = self.measure(step_cycles=10)
        self.assertNotEqual(code, 0)
        self.assertIn("fewer than", log)

    def test_missing_garbled_and_incomplete_records_fail(self):
        print("onsample: missing, truncated and incomplete records")
        code, figures, _ = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

        path = self.folder / "onsample.raw"
        records.write_raw(path, onsample_record(), names=NAMES)
        path.write_bytes(path.read_bytes()[:-3000])
        code, figures, log = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("cut short", log)

        records.write_raw(path, onsample_record(), names=[name for name in NAMES if name != "lock"])
        code, figures, log = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertIn("lock", log)


if __name__ == "__main__":
    unittest.main()
