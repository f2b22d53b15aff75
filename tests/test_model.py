"""Doubler model tests"""

import pathlib
import tempfile
import unittest

import numpy as np

import records
from cocdoubler import model, rawfile
from cocdoubler.measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class LossTerms(unittest.TestCase):
    def test_reverse_loss_against_hand_calculation(self):
        print("losses: reverse current against a hand calculation")
        # 2 mA/ns for 2 ns returns 4 pC; at 3 V and 6.78 MHz that is 81.36 uW
        self.assertAlmostEqual(model.reverse_loss(3.0, 2e6, 2e-9), 81.36e-6, delta=1e-9)
        self.assertEqual(model.reverse_loss(3.0, 2e6, -2e-9), 0.0)

    def test_conduction_and_gate_losses(self):
        print("losses: conduction and gate drive against hand calculations")
        self.assertAlmostEqual(model.conduction_loss(0.014, 1.5), 294e-6, delta=1e-9)
        # 12 pC and 20 pC a cycle from 2.9 V at 6.78 MHz
        self.assertAlmostEqual(model.gate_loss(12e-12, 20e-12, 2.9), 629.184e-6, delta=1e-9)

    def test_body_diode_loss_sign(self):
        print("losses: an early turn-off costs its diode drop, a late one nothing there")
        self.assertAlmostEqual(model.body_diode_loss(0.7, 2e6, 1e-9), 6.78e6 * 0.7 * 1e-12, delta=1e-12)
        self.assertEqual(model.body_diode_loss(0.7, 2e6, -1e-9), 0.0)


class Conduction(unittest.TestCase):
    def test_power_balance(self):
        print("conduction: input power is output, extra load and switch loss")
        point = model.conduction(1.5, 500, 1.3, 1.6, 200e-6)
        output = point["vout"] ** 2 / 500 + 200e-6 * point["vout"]
        loss = model.conduction_loss(point["i_rms_n"], 1.3) + model.conduction_loss(point["i_rms_p"], 1.6)
        self.assertAlmostEqual(point["p_in"], output + loss, delta=0.02 * point["p_in"])
        self.assertGreater(point["vout"] / 1.5, 1.8)
        self.assertLess(point["vout"] / 1.5, 2.0)


def case(error_ns):
    """Inputs of a yield run whose turn-off error sits at error_ns on both switches, with no spread."""
    point = {"ron_n": 1.3, "ron_p": 1.6, "slope_off_n": 2e6, "slope_off_p": 2e6, "slope_on_n": 90e6,
             "slope_on_p": 90e6, "delay_off_n": 1e-9, "delay_off_p": 1e-9}
    timing = {"line_n": (-error_ns * 1e-3, 1e6), "line_p": (error_ns * 1e-3, -1e6), "compare_to_command_n": 0.5e-9,
              "compare_to_command_p": 0.5e-9, "command_to_sample_n": 0.8e-9, "command_to_sample_p": 0.8e-9}
    comparators = {"delay_compare_off_n": 3e-9, "delay_compare_off_p": 3e-9, "delay_compare_on_n": 2e-9,
                   "delay_compare_on_p": 2e-9}
    sample = {"n_on_empty": -0.2, "n_on_full": 0.8, "n_off_empty": -0.2, "n_off_full": 0.2,
              "p_on_empty": 0.2, "p_on_full": -0.8, "p_off_empty": 0.2, "p_off_full": -0.2,
              "offset_on_n": 0.0, "offset_off_n": 0.0, "offset_on_p": 0.0, "offset_off_p": 0.0}
    return point, timing, comparators, [dict(sample) for _ in range(4)]


class Yield(unittest.TestCase):
    def test_just_inside_and_just_outside(self):
        print("yield: a lock at 2.9 ns passes and one at 3.1 ns fails")
        for error_ns, expected in ((2.9, 1.0), (3.1, 0.0)):
            share, _, errors, _ = model.yield_share(*case(error_ns), {"n": 0.0, "p": 0.0}, count=200)
            self.assertAlmostEqual(float(np.mean(errors["n"])), error_ns * 1e-9, delta=1e-15)
            self.assertEqual(share, expected)

    def test_jitter_counts_against_the_limit(self):
        print("yield: three sigma of jitter takes 2.9 ns over the limit")
        share, *_ = model.yield_share(*case(2.9), {"n": 50e-12, "p": 0.0}, count=200)
        self.assertEqual(share, 0.0)

    def test_a_loop_out_of_range_does_not_lock(self):
        print("yield: a turn-off source too narrow for its trip fails every sample")
        point, timing, comparators, samples = case(1.0)
        for sample in samples:
            sample["n_off_full"] = -0.15
        share, trips, _, _ = model.yield_share(point, timing, comparators, samples, {"n": 0.0, "p": 0.0}, count=100)
        self.assertGreater(float(np.mean(trips["n_off"])), -0.15)
        self.assertEqual(share, 0.0)

    def test_too_few_mismatch_samples(self):
        print("yield: two mismatch samples give no sigma")
        point, timing, comparators, samples = case(1.0)
        with self.assertRaises(MeasureError):
            model.yield_share(point, timing, comparators, samples[:2], {"n": 0.0, "p": 0.0})


class BlockResults(unittest.TestCase):
    def test_missing_record_fails(self):
        print("block results: a missing trip record fails")
        with tempfile.TemporaryDirectory() as scratch:
            with self.assertRaises((MeasureError, OSError)):
                model.trip_figures(pathlib.Path(scratch), 1, 2.7)

    def test_truncated_record_fails(self):
        print("block results: a truncated driver record fails")
        with tempfile.TemporaryDirectory() as scratch:
            path = pathlib.Path(scratch) / "drv0.raw"
            t = np.linspace(0, 300e-9, 3001)
            names = ["time", "v(in_n)", "v(in_p)", "v(vg_n)", "v(vg_p)", "v(ac_n)", "v(ac_p)", "v(dio_n)", "v(dio_p)",
                     "i(vdn)", "i(vsp)"]
            records.write_raw(path, {name: t if name == "time" else np.zeros_like(t) for name in names}, names=names)
            path.write_bytes(path.read_bytes()[:-1000])
            with self.assertRaises((MeasureError, rawfile.RawError)):
                model.driver_figures(path, 2.7)

    def test_comparator_that_never_trips_fails(self):
        print("block results: a sweep without a trip fails")
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            for reference, end, _ in model.TRIP_SWEEPS:
                (folder / f"seed1-{reference}-{end}.raw").write_bytes((CASES / "model_trip_no_crossing.txt").read_bytes())
            with self.assertRaises(MeasureError):
                model.trip_figures(folder, 1, 2.7)

    def test_negative_noise_contribution_fails(self):
        print("block results: a negative noise contribution fails the noise run")
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            (folder / "noise-n-total.raw").write_bytes((CASES / "model_noise_negative.txt").read_bytes())
            with self.assertRaisesRegex(MeasureError, "negative or undefined"):
                model.noise_figures(folder, "n")

    def test_garbled_echo_fails(self):
        print("block results: a garbled or repeated echo fails")
        with self.assertRaises(MeasureError):
            model.read_echo("gsel = nan\n", "gsel")
        with self.assertRaises(MeasureError):
            model.read_echo("gsel = 1e-4\ngsel = 2e-4\n", "gsel")
        with self.assertRaises(MeasureError):
            model.read_echo("gsel = fast\n", "gsel")

    def test_mismatch_header_sets_seed_and_switch(self):
        print("block results: a sample's header draws mismatch with its own seed, once")
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            header = folder / "header.spice"
            header.write_text("* tt\n.param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 \n.temp 27\n")
            text = model.sample_header(folder, header, 5).read_text()
            self.assertIn(".param MC_MM_SWITCH=1\n", text)
            self.assertIn(".option seed=5\n", text)
            self.assertNotIn("seed=1", text)
            self.assertNotIn("MC_MM_SWITCH=0", text)
            header.write_text("* tt\n.param MC_MM_SWITCH=0\n.temp 27\n")
            with self.assertRaisesRegex(MeasureError, "not one"):
                model.sample_header(folder, header, 5)

    def test_parameters_round_trip(self):
        print("block results: the datasheet's parameter record gives the same PCE curve, and a garbled one fails")
        drivers = {}
        for supply, ron_n, ron_p, qg_n, qg_p, iq in ((2.1, 1.66, 2.17, 9.0e-12, 14.7e-12, 46e-6),
                                                     (2.7, 1.28, 1.62, 11.8e-12, 20.5e-12, 65e-6),
                                                     (3.3, 1.10, 1.34, 14.6e-12, 26.7e-12, 69e-6)):
            drivers[supply] = {"delay_off_n": 1.0e-9, "delay_off_p": 1.3e-9, "conduct_n": 0.8e-9,
                               "conduct_p": 0.7e-9, "ron_n": ron_n, "ron_p": ron_p, "qg_n": qg_n, "qg_p": qg_p,
                               "vdiode_n": 0.69, "vdiode_p": 0.68, "iq": iq}
        timings = [{"line_n": (-0.0075 - 0.001 * k, 4.4e6), "detector_n": 4e-10, "command_to_sample_n": 1e-9,
                    "compare_to_command_n": 6e-10, "line_p": (0.0144 + 0.002 * k, -5.7e6), "detector_p": 6e-10,
                    "command_to_sample_p": 8e-10, "compare_to_command_p": 6e-10} for k in range(3)]
        parameters = {"drivers": drivers, "timings": timings, "slopes": {"n": [1.8e6, 2.2e6, 2.5e6],
                                                                       "p": [1.7e6, 2.1e6, 2.4e6]},
                      "offsets": {"offset_on_n": 2e-3, "offset_off_n": -1e-3, "offset_on_p": 5e-3,
                                  "offset_off_p": -2e-3}}
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            model.save_parameters(folder, parameters)
            loaded = model.load_parameters(folder)
            self.assertEqual(model.pce_curve(parameters, 500, [1.2, 1.5]), model.pce_curve(loaded, 500, [1.2, 1.5]))
            (folder / model.PARAMETERS).write_text('{"drivers": [[2.7, {"ron_n": "low"}]]}')
            with self.assertRaises(MeasureError):
                model.load_parameters(folder)
            (folder / model.PARAMETERS).unlink()
            with self.assertRaises(MeasureError):
                model.load_parameters(folder)

    def test_nonlinear_sample_line_fails(self):
        print("block results: a held sample that bends over the shifts fails")
        with self.assertRaises(MeasureError):
            model.sample_line([-3e-9, 0.0, 3e-9], [0.0, 0.01, 0.0])


if __name__ == "__main__":
    unittest.main()
