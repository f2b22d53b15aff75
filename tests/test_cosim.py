"""Sequencer co-simulation through d_cosim"""

import pathlib
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from cocdoubler import rawfile
from cocdoubler.measure import transitions

ROOT = pathlib.Path(__file__).resolve().parent.parent
F0 = 6.78e6
HALF_SWING = 0.9


class Cosim(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("cosim: building the sequencer and running ngspice")
        subprocess.run(["make", "-f", "rtl/seq.mk", "build/rtl/seq.vvp"], cwd=ROOT, check=True,
                       capture_output=True, timeout=120)
        cls.folder = pathlib.Path(tempfile.mkdtemp(prefix="cosim_"))
        record = cls.folder / "cosim_seq.raw"
        run = subprocess.run(["ngspice", "-b", "-r", str(record), "tests/cases/cosim_seq.sp"],
                             cwd=ROOT, capture_output=True, text=True, timeout=300)
        if run.returncode != 0 or not record.exists():
            raise RuntimeError(f"ngspice failed: {run.stdout[-2000:]}{run.stderr[-2000:]}")
        plot = rawfile.read_first(record)
        cls.t = plot.get("time")
        cls.edges = {name: transitions(cls.t, plot.get(name) - HALF_SWING)
                     for name in ("clk", "rst_n", "act", "acq", "ready")}
        cls.levels = {name: plot.get(name) for name in ("act", "acq", "ready")}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def rises(self, name):
        return self.edges[name][0]

    def falls(self, name):
        return self.edges[name][1]

    def test_outputs_low_before_release(self):
        release = self.rises("rst_n")[0]
        before = self.t < release
        for name, level in self.levels.items():
            self.assertLess(level[before].max(), 0.1, name)

    def test_sequence_lengths(self):
        print("cosim: act on the third edge, then 16 and 64 cycles")
        release = self.rises("rst_n")[0]
        clock = self.rises("clk")
        third = clock[clock > release][2]
        act, acq, ready = (self.rises(name) for name in ("act", "acq", "ready"))
        self.assertEqual((len(act), len(acq), len(ready)), (1, 1, 1))
        self.assertTrue(third < act[0] < third + 5e-9, f"act at {act[0]}, third edge at {third}")
        self.assertAlmostEqual((acq[0] - act[0]) * F0, 16, delta=0.01)
        self.assertAlmostEqual((ready[0] - acq[0]) * F0, 64, delta=0.01)

    def test_reset_with_clock_stopped(self):
        print("cosim: reset in READY with the clock stopped")
        assert_at = self.falls("rst_n")[0]
        self.assertLess(self.rises("clk")[-1], assert_at - 1e-6)
        falls = np.array([self.falls(name)[0] for name in ("act", "acq", "ready")])
        self.assertTrue(np.all((falls > assert_at) & (falls < assert_at + 5e-9)), falls - assert_at)
        self.assertLess(falls.max() - falls.min(), 0.5e-9)
        after = self.t > falls.max() + 1e-9
        for name, level in self.levels.items():
            self.assertLess(level[after].max(), 0.1, name)


if __name__ == "__main__":
    unittest.main()
