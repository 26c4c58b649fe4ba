import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from hoappg import simulate, trim

CASES = Path(__file__).resolve().parent / "cases"


def law(scale):
    """f0 of a trimmed filter whose RC product is off by scale."""
    return lambda code: 100e3 * (29 + code) / 42 / scale


class Choose(unittest.TestCase):
    def test_lower_neighbour_nearer_in_both_orders(self):
        self.assertEqual(trim.choose([(12, 99.0e3), (13, 101.5e3)]), 12)
        self.assertEqual(trim.choose([(13, 101.5e3), (12, 99.0e3)]), 12)

    def test_upper_neighbour_nearer_in_both_orders(self):
        self.assertEqual(trim.choose([(12, 98.0e3), (13, 100.5e3)]), 13)
        self.assertEqual(trim.choose([(13, 100.5e3), (12, 98.0e3)]), 13)

    def test_empty_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.choose([])


class Search(unittest.TestCase):
    def test_matches_exhaustive_choice(self):
        for scale in (0.75, 0.8, 0.93, 1.0, 1.07, 1.18, 1.29):
            f0 = law(scale)
            best = min(trim.CODES, key=lambda code: abs(f0(code) - 100e3))
            code, measured = trim.search(f0)
            self.assertEqual(code, best, scale)
            self.assertLessEqual(len(measured), 7)

    def test_nominal_code(self):
        self.assertEqual(trim.search(law(1.0))[0], trim.NOMINAL_CODE)

    def test_out_of_range_stops_at_the_ends(self):
        self.assertEqual(trim.search(law(0.5))[0], 0)
        self.assertEqual(trim.search(law(2.0))[0], 31)

    def test_code_bits(self):
        self.assertEqual(trim.code_bits(13), [1, 0, 1, 1, 0])
        with self.assertRaises(trim.TrimError):
            trim.code_bits(32)


class SearchHeader(unittest.TestCase):
    def test_moves_supply_and_temperature_only(self):
        header = (CASES / "sample_header.spice").read_text()
        moved = trim.search_header(header)
        self.assertIn(".temp 27\n", moved)
        self.assertIn(".param vdd=1.8\n", moved)
        self.assertNotIn(".temp 70", moved)
        keep = lambda text: [line for line in text.splitlines()
                             if not re.match(r"\.(temp|param vdd)", line)]
        self.assertEqual(keep(header), keep(moved))

    def test_header_without_temperature_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.search_header(".param vdd=1.62\n")


class SameDraw(unittest.TestCase):
    """The search and the measurement of one sample see the same mismatch draw."""

    def ratio(self, header, folder, name):
        header_path = Path(folder) / f"{name}.spice"
        header_path.write_text(header.replace("PDK_ROOT_DIR", os.environ.get("PDK_ROOT", "/opt/pdk")))
        deck = (CASES / "mismatch_pair.sp").read_text().replace("HEADER", str(header_path))
        return simulate.run(deck, folder, name)["ratio"]

    def test_same_seed_same_draw(self):
        header = (CASES / "sample_header.spice").read_text()
        with tempfile.TemporaryDirectory() as folder:
            measured = self.ratio(header, folder, "measure")
            searched = self.ratio(trim.search_header(header), folder, "search")
            other = self.ratio(header.replace("seed=7", "seed=8"), folder, "other")
        self.assertNotAlmostEqual(measured, 1.0, delta=1e-4)
        self.assertAlmostEqual(measured, searched, delta=1e-9)
        self.assertNotAlmostEqual(measured, other, delta=1e-4)


class Runner(unittest.TestCase):
    def test_error_line_fails_the_run(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(simulate.SimulationError):
                simulate.run("* bad\nX1 a 0 nosuchcell\n.control\nop\necho \"run_done = 1\"\n.endc\n.end\n",
                             folder, "bad")

    def test_run_cut_short_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(simulate.SimulationError):
                simulate.run("* short\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nquit\necho \"run_done = 1\"\n.endc\n.end\n",
                             folder, "short")


if __name__ == "__main__":
    unittest.main()
