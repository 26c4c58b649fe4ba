import contextlib
import io
import math
import unittest
from pathlib import Path
from unittest import mock

from hoappg import bench, chain, simulate
from tests.test_start import RecordedRuns

CASES = Path(__file__).resolve().parent / "cases"


class FakeLine:
    """Stands in for the chain: a clean tone at OUT and a given VCM start-up."""

    photo_dc = 1e-6

    def __init__(self, vcm_start_us, amplitude=0.05):
        self.vcm_start_us = vcm_start_us
        self.amplitude = amplitude
        self.calls = []

    def transient(self, name, code, photocurrent, stop, start, step, ramp=False, probes=()):
        self.calls.append((name, start, step, ramp))
        count = round((stop - start) / step)
        wave = [(start + n * step, self.amplitude * math.sin(2 * math.pi * chain.TONE_HZ * n * step))
                for n in range(count + 1)]
        return wave, {"vcm_start_us": self.vcm_start_us, "vcm_v": 0.55}


def run_tone(line):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
        bench.bench_tone(line, 14)
    return simulate.figures_in(printed.getvalue())


class ToneWindow(unittest.TestCase):
    def test_settled_vcm_is_read_once(self):
        line = FakeLine(vcm_start_us=450)
        figures = run_tone(line)
        self.assertEqual([call[1] for call in line.calls], [bench.START_S])
        self.assertEqual(figures["window_us"], 1e6 * bench.START_S)
        self.assertEqual(figures["vcm_start_us"], 450)
        self.assertAlmostEqual(figures["gain_dbohm"], 20 * math.log10(0.05 / bench.TONE_PEAK_A), places=6)

    def test_vcm_settling_in_the_window_is_read_again_later(self):
        late = 1e6 * bench.START_S + 100
        line = FakeLine(vcm_start_us=late)
        figures = run_tone(line)
        self.assertEqual([call[1] for call in line.calls], [bench.START_S, bench.LATE_START_S])
        self.assertEqual(figures["window_us"], 1e6 * bench.LATE_START_S)
        self.assertEqual(figures["vcm_start_us"], late)

    def test_vcm_settling_after_the_limit_is_printed_as_it_is(self):
        line = FakeLine(vcm_start_us=1600)
        figures = run_tone(line)
        self.assertEqual(len(line.calls), 2)
        self.assertEqual(figures["vcm_start_us"], 1600)

    def test_every_run_starts_from_a_ramp(self):
        line = FakeLine(vcm_start_us=1600)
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


if __name__ == "__main__":
    unittest.main()
