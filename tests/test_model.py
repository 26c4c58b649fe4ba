import cmath
import math
import tempfile
import unittest
from pathlib import Path

from hoappg import acdata, model, simulate

CASES = Path(__file__).resolve().parent / "cases"


def follower_runs(alpha, beta, port, load):
    """What the held-core runs read from a follower of output impedance port
    driving load, whose copy gives alpha times its output current."""
    driven_v = beta / (1 + port * load)
    injected_v = port / (1 + port * load)
    return driven_v, alpha * driven_v * load, injected_v, alpha * (injected_v * load - 1)


class Conveyor(unittest.TestCase):
    def test_recovers_every_part(self):
        omega = 2 * math.pi * 100e3
        alpha = 0.997 * cmath.exp(-0.09j)
        load = 40e-6 + 1j * omega * 5.6e-12
        port = 286 + 1j * omega * 0.95e-3
        found = model.conveyor(*follower_runs(alpha, 0.987, port, load))
        for value, expected in zip(found, (alpha, load, port, 0.987)):
            self.assertAlmostEqual(abs(value / expected - 1), 0, places=9)

    def test_loaded_gain_is_not_beta(self):
        driven_v, *_ = follower_runs(1.0, 0.987, 300, 40e-6)
        self.assertLess(abs(driven_v), 0.987 * 0.99)

    def test_copy_lag_becomes_tau(self):
        omega = 2 * math.pi * model.FIT_HZ
        alpha, tau = model._tracking(0.998 / (1 + 1j * omega * 150e-9), 0.99)
        self.assertAlmostEqual(alpha, 0.998, places=9)
        self.assertAlmostEqual(tau * 1e9, 150, places=6)


class Tia(unittest.TestCase):
    def test_recovers_rf_cf_and_wt(self):
        rf, cf, cpd, wt = 100e3, 1.03e-12, 10e-12, 1.5e8
        rows = []
        for frequency in (10e3, 1e6):
            s = 2j * math.pi * frequency
            inverse = 1 / rf + s * cf + s * (1 / rf + s * (cf + cpd)) / wt
            rows.append((frequency, 1 / inverse))
        found = model._tia(rows, cpd)
        for value, expected in zip(found, (rf, cf, wt)):
            self.assertAlmostEqual(value / expected, 1, places=6)


def tia_inverse(frequency, rf=100e3, cf=1.2e-12, cpd=10e-12, wt=1.6e8):
    s = 2j * math.pi * frequency
    return 1 / rf + s * cf + s * (1 / rf + s * (cf + cpd)) / wt


def alc_runs(fu, fl, fp, rf=100e3, frequencies=model.ALC_FIT_HZ, further_hz=None):
    """The TIA's response with the ALC's gate free and held, and optionally
    a further pole in the ALC at further_hz."""
    free, held = [], []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        admittance = 2 * math.pi * fu / (rf * (s + 2 * math.pi * fl) * (1 + s / (2 * math.pi * fp)))
        if further_hz:
            admittance /= 1 + s / (2 * math.pi * further_hz)
        held.append((frequency, 1 / tia_inverse(frequency, rf)))
        free.append((frequency, 1 / (tia_inverse(frequency, rf) + admittance)))
    return free, held


class Alc(unittest.TestCase):
    def test_recovers_fu_fl_and_fp(self):
        for fu, fl, fp in ((440, 2.1, 4.4e3), (1.9e3, 0.3, 3.4e3)):
            found = model._alc(*alc_runs(fu, fl, fp), 100e3)
            for value, expected in zip(found, (fu, fl, fp)):
                self.assertAlmostEqual(value / expected, 1, places=6)

    def test_reads_fu_against_its_own_rf(self):
        fu, _, _ = model._alc(*alc_runs(440, 2, 4.4e3, rf=116e3), 116e3)
        self.assertAlmostEqual(fu, 440, places=3)

    def test_positive_feedback_fails(self):
        free, held = alc_runs(-440, 2, 4.4e3)
        with self.assertRaises(model.FitError):
            model._alc(free, held, 100e3)

    def test_no_alc_fails(self):
        _, held = alc_runs(440, 2, 4.4e3)
        with self.assertRaises(model.FitError):
            model._alc(held, held, 100e3)

    def test_a_further_pole_near_fu_fails(self):
        with self.assertRaises(model.FitError):
            model._alc(*alc_runs(440, 2, 4.4e3, further_hz=800), 100e3)

    def test_garbled_runs_fail(self):
        free, held = alc_runs(440, 2, 4.4e3)
        cases = {
            "too few points": (free[:2], held[:2]),
            "one run short": (free, held[:-1]),
            "points differ": (free, [(2 * frequency, h) for frequency, h in held]),
            "not finite": ([(free[0][0], complex(math.nan, 0))] + free[1:], held),
            "no response": ([(free[0][0], 0j)] + free[1:], held),
        }
        for name, (bad_free, bad_held) in cases.items():
            with self.subTest(name), self.assertRaises(model.FitError):
                model._alc(bad_free, bad_held, 100e3)


class Law(unittest.TestCase):
    def test_nominal_and_ends(self):
        self.assertEqual(model.law(13), 1)
        self.assertAlmostEqual(model.law(0), 29 / 42)
        self.assertAlmostEqual(model.law(31), 60 / 42)

    def test_spice_numbers(self):
        self.assertAlmostEqual(model.spice_number("10p"), 10e-12)
        self.assertAlmostEqual(model.spice_number("1.5meg"), 1.5e6)
        self.assertAlmostEqual(model.spice_number("2.7e-6"), 2.7e-6)
        with self.assertRaises(Exception):
            model.spice_number("ten")


class VerilogA(unittest.TestCase):
    """The compiled model with ideal tracking against its own equations."""

    def test_ideal_band_pass(self):
        # a feedback capacitor of 0.1 fF puts the TIA's pole far above the band
        params = {"rf": 100e3, "cf": 1e-16, "cpd": 10e-12, "a0": 1e6, "wt": 1e12, "c1": 63.66e-12,
                  "c2": 31.83e-12, "cx": 0, "cw": 0, "g1nom": 20e-6, "g2nom": 40e-6, "g3nom": 20e-6}
        with tempfile.TemporaryDirectory() as folder:
            nominal, top = model.bandpasses(Path(folder), "ideal", [(params, 13), (params, 31)])
        f0 = math.sqrt(40e-6 * 20e-6 / (63.66e-12 * 31.83e-12)) / (2 * math.pi)
        self.assertAlmostEqual(nominal.f0 / f0, 1, delta=2e-3)
        self.assertAlmostEqual(top.f0 / (f0 * 60 / 42), 1, delta=2e-3)
        self.assertAlmostEqual(nominal.q, 1, delta=5e-3)
        self.assertAlmostEqual(nominal.gain_db, 100, delta=0.01)
        self.assertGreater(nominal.gain, 0)

    def test_alc_high_pass_at_in(self):
        params = {"rf": 100e3, "cf": 1.2e-12, "cpd": 10e-12, "a0": 1e4, "wt": 1.6e8,
                  "alc_fu": 1.9e3, "alc_fl": 2.1, "alc_fp": 4.4e3}
        deck = ["* hoappg model, TIA_OUT with the ALC", model.model_card("channel", params),
                "Nchannel in tia x y z w out channel code=13", "Iph in 0 dc 0 ac 1", ".control",
                "ac dec 10 10 1e5", "set wr_singlescale", "set wr_vecnames", "wrdata tia.txt v(tia)",
                'echo "run_done = 1"', ".endc", ".end", ""]
        with tempfile.TemporaryDirectory() as folder:
            simulate.run("\n".join(deck), folder, "tia", osdi=[model.OSDI])
            data = acdata.read_wrdata(Path(folder) / "tia.txt", 41, 10, 1e5)
        for frequency, response in data:
            s = 2j * math.pi * frequency
            gain = 1e4 / (1 + s * 1e4 / 1.6e8)
            tia = (1 / 100e3 + s * 1.2e-12) * (1 + 1 / gain) + s * 10e-12 / gain
            alc = 2 * math.pi * 1.9e3 / (100e3 * (s + 2 * math.pi * 2.1) * (1 + s / (2 * math.pi * 4.4e3)))
            self.assertAlmostEqual(abs(response * (tia + alc) - 1), 0, delta=1e-6)

    def test_alc_leaves_the_band_alone(self):
        params = {"cf": 1e-12, "c1": 63.66e-12, "c2": 31.83e-12, "cx": 0, "cw": 0, "a0": 1e4, "wt": 1.6e8}
        with tempfile.TemporaryDirectory() as folder:
            alone, fastest = model.bandpasses(Path(folder), "alc", [
                ({**params, "alc_fu": 0, "alc_fl": 1}, 13), ({**params, "alc_fu": 2e3, "alc_fp": 4.4e3}, 13)])
        self.assertLess(abs(fastest.f0 / alone.f0 - 1), 0.002)
        self.assertLess(abs(fastest.q / alone.q - 1), 0.002)
        self.assertLess(abs(fastest.gain_db - alone.gain_db), 0.05)

    def test_tracking_errors_move_f0_by_half_their_product(self):
        params = {"cf": 1e-16, "c1": 63.66e-12, "c2": 31.83e-12, "cx": 0, "cw": 0, "a0": 1e6, "wt": 1e12}
        slow = {**params, "alpha1": 0.98, "beta2": 0.98}
        with tempfile.TemporaryDirectory() as folder:
            ideal, tracked = model.bandpasses(Path(folder), "tracking", [(params, 13), (slow, 13)])
        self.assertAlmostEqual(tracked.f0 / ideal.f0, 0.98, delta=1e-3)

    def test_xhigh_law_on_units_and_rf(self):
        params = {"cf": 1e-16, "c1": 63.66e-12, "c2": 31.83e-12, "cx": 0, "cw": 0, "a0": 1e6, "wt": 1e12}
        law = {"tc1": -2.5e-3, "tc2": 2.7e-6, "tnom_res": 25, "x_xhigh": 0.45}
        with tempfile.TemporaryDirectory() as folder:
            cold, = model.bandpasses(Path(folder), "cold", [(params, 13)], 25)
            plain, = model.bandpasses(Path(folder), "plain", [(params, 13)], 70)
            hot, = model.bandpasses(Path(folder), "hot", [({**params, **law}, 13)], 70)
        s_xhigh = 1 - 2.5e-3 * 45 + 2.7e-6 * 45 ** 2
        self.assertAlmostEqual(plain.f0 / cold.f0, 1, delta=1e-6)
        self.assertAlmostEqual(hot.f0 / cold.f0, 1 / (0.45 * s_xhigh + 0.55), delta=1e-4)
        self.assertAlmostEqual(hot.gain_db - cold.gain_db, 20 * math.log10(s_xhigh), delta=1e-3)


if __name__ == "__main__":
    unittest.main()
