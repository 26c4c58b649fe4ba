import shutil
import tempfile
import unittest
from pathlib import Path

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
