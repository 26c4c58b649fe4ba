import contextlib
import io
import re
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from hoappg import biquad, chain, simulate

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


class RecordedRuns:
    """A test case whose simulate.run stand-in keeps every deck it is given."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.decks = []
        (self.folder / "cells.spice").write_text(".subckt front IN OUT\n.ends front\n")

    def fake_run(self, deck, folder, name, osdi=()):
        self.decks.append((name, deck))
        return {"run_done": 1}


class MacroLevel(RecordedRuns, unittest.TestCase):
    """The decks take hoappg and its route loads from spice/hoappg.sp unless
    the run's netlist holds the whole macro's extraction."""

    def ramp_deck(self):
        line = chain.Chain((CASES / "sample_header.spice").read_text(), self.folder / "cells.spice", self.folder)
        with mock.patch.object(simulate, "run", self.fake_run), \
                mock.patch.object(chain, "read_last_voltages", return_value={"vcm": 0.5}):
            line.start()
        return self.decks[0][1]

    def test_blocks_take_the_macro_from_its_schematic(self):
        deck = self.ramp_deck()
        self.assertIn("spice/hoappg.sp", deck)
        self.assertIn(chain.ROUTES, deck)

    def test_drawn_macro_takes_neither(self):
        (self.folder / "cells.spice").write_text("* hoappg, extracted\n.SUBCKT hoappg VDD VSS IN\n.ends hoappg\n")
        deck = self.ramp_deck()
        self.assertNotIn("spice/hoappg.sp", deck)
        self.assertNotIn("hoappg_routes", deck)

    def test_drawn_macro_probes_its_flat_names(self):
        deck = "let z = v(xchip.xcore.z)\nlet g = v(xchip.alc_gate)\nlet s = v(xchip.xfront.xalc.sf)\n"
        self.assertEqual(chain.flattened(deck),
                         "let z = v(xchip.xcore_z)\nlet g = v(xchip.alc_gate)\nlet s = v(xchip.xfront_xalc_sf)\n")

    def test_missing_netlist_fails(self):
        (self.folder / "cells.spice").unlink()
        with self.assertRaises(OSError):
            self.ramp_deck()


class StartRamp(RecordedRuns, unittest.TestCase):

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

    def test_ramp_beyond_the_rails_runs_again_at_the_fine_step(self):
        line = self.chain((CASES / "sample_header.spice").read_text())
        states = [{"in": -33745.2, "vcm": 0.46}, {"in": 1.06, "vcm": 0.55}]
        with mock.patch.object(simulate, "run", self.fake_run), \
                mock.patch.object(chain, "read_last_voltages", side_effect=states), \
                contextlib.redirect_stderr(io.StringIO()):
            path = line.start()
        steps = [row.split()[1] for _, deck in self.decks for row in deck.splitlines() if row.startswith("tran ")]
        self.assertEqual(steps, ["2e-06", "8e-08"])
        self.assertIn(".nodeset v(in)=1.06", path.read_text())

    def test_ramp_beyond_the_rails_at_both_steps_fails(self):
        line = self.chain((CASES / "sample_header.spice").read_text())
        with mock.patch.object(simulate, "run", self.fake_run), \
                mock.patch.object(chain, "read_last_voltages", return_value={"in": -40.0}), \
                contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaises(simulate.SimulationError):
                line.start()

    def test_two_ramps_when_the_corner_differs(self):
        line = self.chain((CASES / "sample_header.spice").read_text())
        with mock.patch.object(simulate, "run", self.fake_run), \
                mock.patch.object(chain, "read_last_voltages", return_value={"vcm": 0.5}):
            line.start(search=True)
            line.start()
        self.assertEqual(sorted(name for name, _ in self.decks), ["start_corner", "start_search"])


class SharedRun(unittest.TestCase):
    """Several codes read in one run, each with its own operating point."""

    LEVELS = {"vcm_v": 0.55, "out_v": 0.56, "tia_out_v": 1.07,
              "core_x_v": 0.5, "core_y_v": 1.0, "core_z_v": 1.07, "core_w_v": 0.55}

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.decks = []
        self.bad_code = None
        (self.folder / "cells.spice").write_text(".subckt front IN OUT\n.ends front\n")

    def fake_run(self, deck, folder, name, osdi=()):
        self.decks.append((name, deck))
        if name.startswith("start_"):
            return {"run_done": 1}
        figures = {"run_done": 1}
        for code in re.findall(r"(?m)^alterparam code=(\d+)$", deck):
            for key, value in self.LEVELS.items():
                figures[f"{key}_code{code}"] = 3.0 if key == "core_x_v" and int(code) == self.bad_code else value
            shutil.copy(CASES / "biquad_100k_q1.txt", Path(folder) / f"{name}_{code}.txt")
        return figures

    def responses(self, codes):
        line = chain.Chain((CASES / "sample_header.spice").read_text(), self.folder / "cells.spice", self.folder)
        with mock.patch.object(simulate, "run", self.fake_run), \
                mock.patch.object(chain, "read_last_voltages", return_value={"vcm": 0.5}):
            return line.responses(codes)

    def test_one_run_for_every_code(self):
        data = self.responses([3, 11, 12])
        self.assertEqual(sorted(data), [3, 11, 12])
        self.assertEqual([name for name, _ in self.decks], ["start_corner", "ac_corner_codes"])
        deck = self.decks[1][1]
        self.assertEqual(re.findall(r"(?m)^alterparam code=(\d+)$", deck), ["3", "11", "12"])
        self.assertEqual(deck.count("\nreset\n"), 3)
        self.assertIn('echo "core_w_v_code11 = $&w_op"', deck)
        self.assertAlmostEqual(biquad.measure_bandpass(data[11]).f0, 100e3, delta=50)

    def test_false_operating_point_at_one_code_fails(self):
        self.bad_code = 11
        with self.assertRaises(simulate.SimulationError):
            self.responses([3, 11, 12])
