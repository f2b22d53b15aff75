"""Raw file reader tests"""

import math
import pathlib
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

import records
from cocdoubler import rawfile
from cocdoubler.rawfile import RawError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class NgspiceRecord(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("rawfile: running ngspice on the RC deck")
        cls.folder = pathlib.Path(tempfile.mkdtemp(prefix="rawfile_"))
        run = subprocess.run(["ngspice", "-b", str(CASES / "rawfile_rc.sp")], cwd=cls.folder,
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed: {run.stdout[-2000:]}{run.stderr[-2000:]}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_binary_values(self):
        plot = rawfile.read_first(self.folder / "rc_binary.raw")
        self.assertEqual(plot.names(), ["time", "v(ac)", "i(iac)", "v(tank)"])
        t = plot.get("time")
        self.assertAlmostEqual(t[-1], 5e-6, delta=1e-12)
        # 1 V step at 1 us into 1 kohm and 1 nF
        self.assertAlmostEqual(np.interp(2e-6, t, plot.get("ac")), 1 - math.exp(-1), delta=2e-3)
        self.assertAlmostEqual(np.interp(1.5e-6, t, plot.get("iac")), -math.exp(-0.5) * 1e-3,
                               delta=1e-5)
        self.assertEqual(np.interp(3e-6, t, plot.get("v(tank)")), 1.0)

    def test_ascii_matches_binary(self):
        binary = rawfile.read_first(self.folder / "rc_binary.raw")
        ascii = rawfile.read_first(self.folder / "rc_ascii.raw")
        for name in binary.names():
            np.testing.assert_allclose(ascii.get(name), binary.get(name), rtol=1e-12, atol=1e-20)

    def test_names_with_and_without_wrapper(self):
        plot = rawfile.read_first(self.folder / "rc_binary.raw")
        np.testing.assert_array_equal(plot.get("ac"), plot.get("v(ac)"))
        np.testing.assert_array_equal(plot.get("iac"), plot.get("I(IAC)"))
        with self.assertRaises(RawError):
            plot.get("vout")

    def test_truncated_copies_fail(self):
        print("rawfile: truncated copies must fail")
        for name in ("rc_binary.raw", "rc_ascii.raw"):
            data = (self.folder / name).read_bytes()
            for keep in (len(data) - 8, len(data) // 2, 300, 40):
                with self.subTest(name=name, keep=keep):
                    cut = self.folder / f"cut_{name}"
                    cut.write_bytes(data[:keep])
                    with self.assertRaises(RawError):
                        rawfile.read(cut)


class Garbled(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="rawfile_"))
        t = np.linspace(0, 1e-6, 101)
        self.columns = {name: np.sin(t * 1e6 + index) for index, name in enumerate(records.NAMES)}
        self.columns["time"] = t

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, binary=True):
        path = self.folder / "record.raw"
        records.write_raw(path, self.columns, binary=binary)
        return path

    def test_written_record_reads_back(self):
        for binary in (True, False):
            plot = rawfile.read_first(self.write(binary))
            np.testing.assert_array_equal(plot.get("tank"), self.columns["v(tank)"])

    def test_empty_and_missing_files_fail(self):
        print("rawfile: empty, missing and garbled files must fail")
        empty = self.folder / "empty.raw"
        empty.write_bytes(b"")
        with self.assertRaises(RawError):
            rawfile.read(empty)
        with self.assertRaises(OSError):
            rawfile.read(self.folder / "none.raw")

    def test_bad_header_fails(self):
        path = self.write()
        data = path.read_bytes()
        count = len(records.NAMES)
        for old, new in ((b"No. Points: 101", b"No. Points: lots"),
                         (f"No. Variables: {count}".encode(), f"No. Variables: {count + 1}".encode()),
                         (b"Flags: real", b"Flags: odd"),
                         (b"\t3\tv(vout)", b"\t7\tv(vout)"),
                         (b"Binary:", b"Bin4ry:")):
            with self.subTest(change=new):
                path.write_bytes(data.replace(old, new, 1))
                with self.assertRaises(RawError):
                    rawfile.read(path)

    def test_bad_values_fail(self):
        self.columns["v(gn)"][40] = np.nan
        with self.assertRaises(RawError):
            rawfile.read(self.write())
        self.columns["v(gn)"][40] = 0.0
        self.columns["time"][50] = 0.0
        with self.assertRaises(RawError):
            rawfile.read(self.write())

    def test_bad_ascii_value_fails(self):
        path = self.write(binary=False)
        text = path.read_text().replace("\t", "\tx", 30)
        path.write_text(text)
        with self.assertRaises(RawError):
            rawfile.read(path)


if __name__ == "__main__":
    unittest.main()
