import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from hoappg import chain, simulate

CASES = Path(__file__).resolve().parent / "cases"


class LastVoltages(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_reads_the_last_point_of_each_node(self):
        simulate.run((CASES / "rc_ramp.sp").read_text(), self.folder, "rc_ramp")
        voltages = chain.read_last_voltages(self.folder / "rc_ramp.raw")
        self.assertEqual(sorted(voltages), ["mid", "top"])
        self.assertAlmostEqual(voltages["top"], 1.0, places=6)
        self.assertAlmostEqual(voltages["mid"], 0.5, places=5)

    def test_cut_file_fails(self):
        simulate.run((CASES / "rc_ramp.sp").read_text(), self.folder, "rc_ramp")
        text = (self.folder / "rc_ramp.raw").read_text().splitlines()
        (self.folder / "cut.raw").write_text("\n".join(text[:-2]) + "\n")
        with self.assertRaises(simulate.SimulationError):
            chain.read_last_voltages(self.folder / "cut.raw")

    def test_other_text_fails(self):
        (self.folder / "other.raw").write_text("time v(a)\n0 1\n")
        with self.assertRaises(simulate.SimulationError):
            chain.read_last_voltages(self.folder / "other.raw")


class FailedRuns(unittest.TestCase):
    TROUBLE = "Warning: singular matrix:  check node x.n1"

    def test_trouble_that_stepping_got_past(self):
        lines = [self.TROUBLE, "Note: Starting dynamic gmin stepping", "",
                 "Note: Dynamic gmin stepping completed", "vcm_v = 0.45"]
        self.assertTrue(simulate._recovered(lines, 0))

    def test_trouble_with_no_recovery(self):
        lines = [self.TROUBLE, "Note: Starting dynamic gmin stepping",
                 "Warning: Dynamic gmin stepping failed"]
        self.assertFalse(simulate._recovered(lines, 0))

    def test_other_errors_never_recover(self):
        lines = ["Error: no such vector h", "Note: Dynamic gmin stepping completed"]
        self.assertFalse(simulate._recovered(lines, 0))

    def test_run_without_its_end_fails(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        deck = "* no end marker\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\necho \"v_a = 1\"\n.endc\n.end\n"
        with self.assertRaises(simulate.SimulationError):
            simulate.run(deck, folder, "cut")


class StartRamp(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.decks = []

    def fake_run(self, deck, folder, name, osdi=()):
        self.decks.append((name, deck))
        return {"run_done": 1}

    def chain(self, header):
        return chain.Chain(header, self.folder / "cells.spice", self.folder)

    def test_start_ramp_names_its_step(self):
        line = self.chain((CASES / "sample_header.spice").read_text())
        with mock.patch.object(simulate, "run", self.fake_run), \
                mock.patch.object(chain, "read_last_voltages", return_value={"vcm": 0.5}):
            line.start()
        tran = [row for row in self.decks[0][1].splitlines() if row.startswith("tran ")]
        self.assertEqual(tran, [f"tran 2e-06 {chain.START_S} {chain.START_S - 4e-6} 2e-06 uic"])

    def test_one_ramp_when_the_search_is_at_the_corner(self):
        header = (CASES / "sample_header.spice").read_text()
        header = header.replace(".temp 70", ".temp 27").replace("vdd=1.62", "vdd=1.8")
        line = self.chain(header)
        with mock.patch.object(simulate, "run", self.fake_run), \
                mock.patch.object(chain, "read_last_voltages", return_value={"vcm": 0.5}):
            self.assertEqual(line.start(search=True), line.start())
        self.assertEqual([name for name, _ in self.decks], ["start_corner"])

    def test_two_ramps_when_the_corner_differs(self):
        line = self.chain((CASES / "sample_header.spice").read_text())
        with mock.patch.object(simulate, "run", self.fake_run), \
                mock.patch.object(chain, "read_last_voltages", return_value={"vcm": 0.5}):
            line.start(search=True)
            line.start()
        self.assertEqual(sorted(name for name, _ in self.decks), ["start_corner", "start_search"])
