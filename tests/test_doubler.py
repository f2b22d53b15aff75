"""Doubler post script on synthetic records"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import records

ROOT = pathlib.Path(__file__).resolve().parent.parent
F0 = 6.78e6


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "cocdoubler.doubler"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise AssertionError(f"unparsed line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stderr


class Doubler(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="doubler_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_whole_record(self):
        print("doubler: whole synthetic record")
        # Larger errors before Ready must not count; the worst MN cycle comes last, the worst MP first
        errors_n = {60: 5e-9, 150: 2.0e-9, 300: 2.5e-9}
        errors_p = {80: 6e-9, 120: 1.8e-9, 400: 1.2e-9}
        records.write_raw(self.folder / "doubler.raw", records.doubler_record(errors_n, errors_p))
        code, figures, log = run(self.folder)
        self.assertEqual(code, 0, log)
        expected = {"vok_us": (12.3 / F0 * 1e6, 1e-3), "release_us": (18.3 / F0 * 1e6, 2e-3),
                    "act_us": (20.3 / F0 * 1e6, 1e-3), "acq_us": (36.3 / F0 * 1e6, 1e-3),
                    "ready_us": (100.3 / F0 * 1e6, 1e-3), "active_cycles": (16, 0.01),
                    "acquire_cycles": (64, 0.01), "toff_n_ns": (2.5, 0.05), "toff_p_ns": (1.8, 0.05)}
        for tag, level in (("17", 1.7), ("15", 1.5), ("12", 1.2)):
            expected.update({f"pce{tag}_pct": (85.0, 0.2), f"vout{tag}_v": (1.8 * level, 5e-3),
                             f"amp{tag}_v": (level, 3e-3), f"vcr{tag}": (1.8, 5e-3)})
        # The 1.7 V hold starts at Ready; vout settles by the window's rule in cycle 111
        expected["open17_us"] = ((111 - 100.3) / F0 * 1e6, 1e-3)
        for tag in ("15", "12"):
            expected[f"open{tag}_us"] = (25 / F0 * 1e6, 15 / F0 * 1e6)
        self.assertEqual(sorted(figures), sorted(expected))
        for name, (value, tolerance) in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=tolerance, msg=name)

    def test_record_without_last_hold_lacks_its_figures(self):
        print("doubler: a record that stops before the 1.2 V hold settles")
        records.write_raw(self.folder / "doubler.raw", records.doubler_record(end_cycle=350.0))
        code, figures, log = run(self.folder)
        self.assertEqual(code, 0, log)
        self.assertIn("pce15_pct", figures)
        for name in ("pce12_pct", "vout12_v", "vcr12", "amp12_v"):
            self.assertNotIn(name, figures)
            self.assertIn(f"{name} not measured", log)

    def test_missing_signal_fails(self):
        record = records.doubler_record(end_cycle=120.0)
        names = [name for name in records.NAMES if name != "v(target)"]
        records.write_raw(self.folder / "doubler.raw", record, names=names)
        code, figures, log = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("target", log)

    def test_missing_truncated_and_short_records_fail(self):
        print("doubler: missing, truncated and short records")
        code, figures, _ = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

        path = self.folder / "doubler.raw"
        records.write_raw(path, records.doubler_record(end_cycle=120.0))
        path.write_bytes(path.read_bytes()[:-1000])
        code, figures, _ = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

        record = records.doubler_record(end_cycle=120.0)
        short = {name: values[:200] for name, values in record.items()}
        records.write_raw(path, short)
        code, figures, log = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertIn("too short", log)


if __name__ == "__main__":
    unittest.main()
