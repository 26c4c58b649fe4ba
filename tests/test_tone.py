import contextlib
import io
import math
import unittest
from pathlib import Path
from unittest import mock

from hoappg import ambient, bench, chain, simulate
from tests.test_start import RecordedRuns

CASES = Path(__file__).resolve().parent / "cases"


class FakeLine:
    """Stands in for the chain: a clean tone at OUT, a given VCM start-up, and
    TIA_OUT carrying the tone on a level that it reaches tia_out_start_us
    after the ramp, rising at 1 mV/us from 0.5 V below.
    """

    photo_dc = 1e-6

    def __init__(self, vcm_start_us, folder, amplitude=0.05, tia_out_start_us=300):
        self.vcm_start_us = vcm_start_us
        self.folder = Path(folder)
        self.amplitude = amplitude
        self.tia_out_start_us = tia_out_start_us
        self.calls = []

    def tia_out(self, time):
        tone = 0.05 * math.sin(2 * math.pi * chain.TONE_HZ * time)
        early = 1e-6 * self.tia_out_start_us - time
        return 1.17 + tone - min(0.5, max(0.0, 1e3 * early))

    def transient(self, name, code, photocurrent, stop, start, step, ramp=False, probes=(), waves=()):
        self.calls.append((name, start, step, ramp))
        count = round((stop - start) / step)
        wave = [(start + n * step, self.amplitude * math.sin(2 * math.pi * chain.TONE_HZ * n * step))
                for n in range(count + 1)]
        if list(waves) != [("tia_out", "v(xchip.tia_out)")]:
            raise AssertionError(f"TIA_OUT is not among the waves {waves}")
        rows = "".join(f"{n * step:.9e} {self.tia_out(n * step):.9e}\n" for n in range(round(stop / step) + 1))
        (self.folder / f"{name}_tia_out.txt").write_text("time tia_out\n" + rows)
        return wave, {"vcm_start_us": self.vcm_start_us, "vcm_v": 0.55}


def run_tone(line):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
        bench.bench_tone(line, 14)
    return simulate.figures_in(printed.getvalue())


class ToneWindow(RecordedRuns, unittest.TestCase):
    def line(self, vcm_start_us, **options):
        return FakeLine(vcm_start_us, self.folder, **options)

    def test_settled_vcm_is_read_once(self):
        line = self.line(vcm_start_us=450)
        figures = run_tone(line)
        self.assertEqual([call[1] for call in line.calls], [bench.START_S])
        self.assertEqual(figures["window_us"], 1e6 * bench.START_S)
        self.assertEqual(figures["vcm_start_us"], 450)
        self.assertAlmostEqual(figures["gain_dbohm"], 20 * math.log10(0.05 / bench.TONE_PEAK_A), places=6)

    def test_vcm_settling_in_the_window_is_read_again_later(self):
        late = 1e6 * bench.START_S + 100
        line = self.line(vcm_start_us=late)
        figures = run_tone(line)
        self.assertEqual([call[1] for call in line.calls], [bench.START_S, bench.LATE_START_S])
        self.assertEqual(figures["window_us"], 1e6 * bench.LATE_START_S)
        self.assertEqual(figures["vcm_start_us"], late)

    def test_vcm_settling_after_the_limit_is_printed_as_it_is(self):
        line = self.line(vcm_start_us=1600)
        figures = run_tone(line)
        self.assertEqual(len(line.calls), 2)
        self.assertEqual(figures["vcm_start_us"], 1600)

    def test_tia_out_start_is_timed_on_its_period_mean(self):
        figures = run_tone(self.line(vcm_start_us=450, tia_out_start_us=300))
        # 25 mV below the level 25 us early, and the period mean lags by half a period
        self.assertAlmostEqual(figures["tia_out_start_us"], 300 - 25 + 5, delta=0.5)

    def test_tia_out_settling_in_the_window_is_read_again_later(self):
        line = self.line(vcm_start_us=450, tia_out_start_us=1e6 * bench.START_S + 50)
        figures = run_tone(line)
        self.assertEqual([call[1] for call in line.calls], [bench.START_S, bench.LATE_START_S])
        self.assertEqual(figures["window_us"], 1e6 * bench.LATE_START_S)

    def test_tia_out_off_its_level_at_the_first_window_end_is_read_again(self):
        first_stop = bench.START_S + bench.WINDOW_PERIODS / chain.TONE_HZ
        line = self.line(vcm_start_us=450, tia_out_start_us=1e6 * first_stop - 5)
        figures = run_tone(line)
        self.assertEqual(len(line.calls), 2)
        self.assertGreater(figures["tia_out_start_us"], 1e6 * bench.START_S)

    def test_tia_out_never_settled_fails(self):
        late_stop = bench.LATE_START_S + bench.WINDOW_PERIODS / chain.TONE_HZ
        line = self.line(vcm_start_us=450, tia_out_start_us=1e6 * late_stop + 100)
        with self.assertRaises(ambient.SettleError):
            run_tone(line)

    def test_every_run_starts_from_a_ramp(self):
        line = self.line(vcm_start_us=1600)
        run_tone(line)
        self.assertTrue(all(ramp and step == bench.TONE_STEP_S for _, _, step, ramp in line.calls))


class TransientStep(RecordedRuns, unittest.TestCase):
    def fake_run(self, deck, folder, name, osdi=()):
        self.decks.append((name, deck))
        (Path(folder) / f"{name}.txt").write_text(
            "time vo\n" + "".join(f"{n * 1e-7:.6e} 0.0\n" for n in range(20)))
        return {"run_done": 1, "vcm_v": 0.55, "vcm_start_us": 400}

    def test_transient_names_its_step_twice(self):
        line = chain.Chain((CASES / "sample_header.spice").read_text(), self.folder / "cells.spice", self.folder)
        with mock.patch.object(simulate, "run", self.fake_run):
            line.transient("tone", 14, "dc 0", 1.2e-3, 1e-3, 1e-7, ramp=True)
        tran = [row for row in self.decks[0][1].splitlines() if row.startswith("tran ")]
        self.assertEqual(tran, ["tran 1e-07 0.0012 0 1e-07 uic"])

    def test_transient_writes_each_wave(self):
        line = chain.Chain((CASES / "sample_header.spice").read_text(), self.folder / "cells.spice", self.folder)
        with mock.patch.object(simulate, "run", self.fake_run):
            line.transient("tone", 14, "dc 0", 1.2e-3, 1e-3, 1e-7, ramp=True,
                           waves=[("tia_out", "v(xchip.tia_out)")])
        rows = self.decks[0][1].splitlines()
        self.assertIn("let tia_out = v(xchip.tia_out)", rows)
        self.assertIn("wrdata tone_tia_out.txt tia_out", rows)
        self.assertLess(rows.index("linearize"), rows.index("wrdata tone_tia_out.txt tia_out"))


if __name__ == "__main__":
    unittest.main()
