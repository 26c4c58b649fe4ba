import math
import shutil
import tempfile
import unittest
from pathlib import Path

from hoappg import ambient, biquad, chain

CASES = Path(__file__).resolve().parent / "cases"
TAU_S = 0.2e-3
STEP_S = 1e-6


def decay(height, start=0.1e-3, stop=4e-3):
    """Error against the target: zero until start, then height exp(-t / TAU_S)."""
    count = round(stop / STEP_S)
    return [(n * STEP_S, 0.0 if n * STEP_S < start else height * math.exp(-(n * STEP_S - start) / TAU_S))
            for n in range(count + 1)]


class SettlingTime(unittest.TestCase):
    def test_exponential_from_above(self):
        # 100 mV falls to 25 mV after TAU_S ln 4
        settled = ambient.settled_at(decay(0.1), 0.1e-3, 4e-3, 0.025, dwell=1e-3)
        self.assertAlmostEqual(settled - 0.1e-3, TAU_S * math.log(4), delta=0.05 * STEP_S)

    def test_exponential_from_below(self):
        settled = ambient.settled_at(decay(-0.1), 0.1e-3, 4e-3, 0.025, dwell=1e-3)
        self.assertAlmostEqual(settled - 0.1e-3, TAU_S * math.log(4), delta=0.05 * STEP_S)

    def test_last_excursion_counts(self):
        wave = decay(0.1)
        wave = [(time, value + (0.03 if 1.0e-3 <= time <= 1.2e-3 else 0.0)) for time, value in wave]
        settled = ambient.settled_at(wave, 0.1e-3, 4e-3, 0.025, dwell=1e-3)
        self.assertAlmostEqual(settled, 1.2e-3, delta=2 * STEP_S)

    def test_wave_inside_the_band_settles_at_once(self):
        self.assertEqual(ambient.settled_at(decay(0.02), 0.1e-3, 4e-3, 0.025), 0.1e-3)

    def test_uneven_samples(self):
        wave = [(0.0, 0.1), (1e-3, 0.05), (1.5e-3, 0.0), (4e-3, 0.0)]
        self.assertAlmostEqual(ambient.settled_at(wave, 0.0, 4e-3, 0.025), 1.25e-3, delta=1e-12)

    def test_wave_still_outside_at_stop_fails(self):
        wave = [(time, 0.05) for time, _ in decay(0.1)]
        with self.assertRaises(ambient.SettleError):
            ambient.settled_at(wave, 0.1e-3, 4e-3, 0.025)

    def test_slow_wave_entering_the_band_too_late_fails(self):
        # a time constant of 2.5 ms reaches 25 mV at 3.47 ms, less than 1 ms before 4 ms
        wave = [(time, 0.1 * math.exp(-time / 2.5e-3)) for time, _ in decay(0.1)]
        with self.assertRaises(ambient.SettleError):
            ambient.settled_at(wave, 0.0, 4e-3, 0.025, dwell=1e-3)
        self.assertAlmostEqual(ambient.settled_at(wave, 0.0, 4e-3, 0.025), 2.5e-3 * math.log(4), delta=STEP_S)

    def test_wave_that_stops_early_fails(self):
        wave = [(time, value) for time, value in decay(0.1) if time < 3e-3]
        with self.assertRaises(ambient.SettleError):
            ambient.settled_at(wave, 0.1e-3, 4e-3, 0.025)

    def test_time_running_back_fails(self):
        wave = decay(0.1)
        wave[500], wave[501] = wave[501], wave[500]
        with self.assertRaises(ambient.SettleError):
            ambient.settled_at(wave, 0.1e-3, 4e-3, 0.025)

    def test_nan_fails(self):
        wave = decay(0.1)
        wave[2000] = (wave[2000][0], math.nan)
        with self.assertRaises(ambient.SettleError):
            ambient.settled_at(wave, 0.1e-3, 4e-3, 0.025)


class PeriodMean(unittest.TestCase):
    def test_tone_on_a_level(self):
        period = 10e-6
        wave = [(n * 0.1e-6, 1.17 + 0.05 * math.sin(2 * math.pi * n * 0.1e-6 / period)) for n in range(1001)]
        means = ambient.period_mean(wave, period)
        self.assertEqual(len(means), 1001 - 99)
        self.assertAlmostEqual(means[0][0], 9.9e-6, delta=1e-12)
        self.assertTrue(all(abs(value - 1.17) < 1e-9 for _, value in means))

    def test_ramp_lags_by_half_a_period(self):
        wave = [(n * 1e-6, 1e3 * n * 1e-6) for n in range(100)]
        time, value = ambient.period_mean(wave, 10e-6)[-1]
        self.assertAlmostEqual(value, 1e3 * (time - 4.5e-6), delta=1e-9)

    def test_uneven_samples_fail(self):
        wave = [(0.0, 0.0), (1e-6, 0.0), (3e-6, 0.0), (4e-6, 0.0)]
        with self.assertRaises(ambient.SettleError):
            ambient.period_mean(wave, 2e-6)


class ToneStart(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_garbled_file_fails(self):
        path = self.write("garbled.txt", "time tia_out\n0 1.1\n1e-7 1.1\n2e-7 nope\n")
        with self.assertRaises(ambient.SettleError):
            ambient.tone_start(path, 0.0, 2e-7, 100e3)

    def test_missing_file_fails(self):
        with self.assertRaises(ambient.SettleError):
            ambient.tone_start(self.folder / "missing.txt", 0.0, 1e-3, 100e3)

    def test_file_without_header_fails(self):
        path = self.write("bare.txt", "".join(f"{n * 1e-7:.6e} 1.1\n" for n in range(200)))
        with self.assertRaises(ambient.SettleError):
            ambient.tone_start(path, 0.0, 2e-5, 100e3)


class Worst(unittest.TestCase):
    def test_largest_magnitude_keeps_its_sign(self):
        self.assertEqual(ambient.worst([3.0, -12.0, 7.0]), -12.0)
        self.assertEqual(ambient.worst([-12.0, 3.0, 7.0]), -12.0)
        self.assertEqual(ambient.worst([-4.0, 9.0]), 9.0)
        self.assertEqual(ambient.worst([9.0, -4.0]), 9.0)

    def test_no_values_fail(self):
        with self.assertRaises(ValueError):
            ambient.worst([])

    def test_row_figures_in_both_orders(self):
        results = [(-8.0, biquad.BandPass(95e3, 1.05, 1.2e5)), (5.0, biquad.BandPass(101e3, 0.97, -0.9e5))]
        expected = {"tia_out_offset_worst_mv": -8.0, "f0_low_khz": 95.0, "f0_high_khz": 101.0,
                    "q_low": 0.97, "q_high": 1.05, "gain_low_dbohm": 20 * math.log10(0.9e5),
                    "gain_high_dbohm": 20 * math.log10(1.2e5)}
        for order in (results, results[::-1]):
            figures = ambient.worsts(order)
            self.assertEqual(sorted(figures), sorted(expected))
            for name, value in expected.items():
                self.assertAlmostEqual(figures[name], value, places=9, msg=name)


class PhotoDcHeader(unittest.TestCase):
    def chain_with(self, header, amperes):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        (folder / "netlist.spice").write_text(".subckt front IN OUT\n.ends front\n")
        line = chain.Chain(header, folder / "netlist.spice", folder / "run")
        return line.at_photocurrent(amperes)

    def test_header_line_is_replaced(self):
        header = (CASES / "tt_header.spice").read_text() + ".param photo_dc=1.5e-06\n"
        other = self.chain_with(header, 10e-6)
        changed = other.corner_header.read_text()
        self.assertEqual(other.photo_dc, 10e-6)
        self.assertEqual(chain.header_param(changed, "photo_dc", None), 10e-6)
        self.assertEqual(changed.count("photo_dc"), 1)

    def test_header_without_the_line_gets_one(self):
        other = self.chain_with((CASES / "tt_header.spice").read_text(), 0.0)
        self.assertEqual(chain.header_param(other.corner_header.read_text(), "photo_dc", None), 0.0)
        self.assertEqual(other.photo_dc, 0.0)


class OffsetFromRf(unittest.TestCase):
    def test_target_is_vref_plus_one_microamp_across_rf(self):
        levels = {"tia_out_v": 1.181, "vref_v": 1.07}
        self.assertAlmostEqual(ambient.offset_mv(levels, 100e3), 11.0, delta=1e-9)
        self.assertAlmostEqual(ambient.offset_mv({"tia_out_v": 1.16, "vref_v": 1.07}, 100e3), -10.0, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
