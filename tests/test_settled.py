import unittest

from hoappg import settled, simulate

DECK = """Loop gain of a test case
.include $ROOT/spice/garray_tg.sp
VDD vdd 0 {vdd}
R1 vdd out 1k
CHOLD out 0 {ramp ? 1p : 1}
.control
op
echo "out_v = 1"
.endc
.end
"""


class Decks(unittest.TestCase):
    def decks(self, text=DECK):
        ramp, bench = settled.decks(text, "header.spice", "cells.spice", "ramp.spice")
        return ramp(2e-6), bench

    def test_ramp_deck_ramps_the_supply_and_writes_its_end(self):
        ramp, _ = self.decks()
        self.assertIn("VDD vdd 0 pwl(0 0 100u {vdd})", ramp)
        self.assertIn(".param ramp=1", ramp)
        self.assertIn("write ramp.raw", ramp)
        self.assertNotIn("out_v", ramp)

    def test_bench_deck_starts_from_the_ramp(self):
        _, bench = self.decks()
        self.assertIn(".param ramp=0", bench)
        self.assertIn("VDD vdd 0 {vdd}", bench)
        self.assertLess(bench.index(".include ramp.spice"), bench.index(".control"))
        self.assertIn('echo "out_v = 1"', bench)
        self.assertIn(str(simulate.ROOT / "spice" / "garray_tg.sp"), bench)

    def test_deck_without_its_supply_line_fails(self):
        with self.assertRaises(simulate.SimulationError):
            self.decks(DECK.replace("VDD vdd 0 {vdd}", "VDD vdd 0 1.8"))

    def test_deck_without_control_fails(self):
        with self.assertRaises(simulate.SimulationError):
            self.decks(DECK.replace(".control", "* control").replace(".endc", "* end"))


if __name__ == "__main__":
    unittest.main()
