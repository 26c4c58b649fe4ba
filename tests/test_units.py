import os
import tempfile
import unittest
from pathlib import Path

from hoappg import units

CASES = Path(__file__).resolve().parent / "cases"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
HIGH = "sky130_fd_pr__res_high_po_0p35"
# stand-in resistances, so the share has an exact answer
RESISTANCES = {(XHIGH, (("l", "32.05"),)): 45.0, (HIGH, (("l", "289.25"),)): 55.0,
               (XHIGH, (("l", "16"),)): 20.0, (HIGH, (("l", "100"),)): 80.0}


def names(found):
    return sorted((xhigh.name, high.name, count) for xhigh, high, count in found.pairs)


class Pairs(unittest.TestCase):
    def test_typed_netlist(self):
        found = units.find_units([CASES / "units_typed.sp"])
        self.assertEqual(names(found), [("XA1", "XA2", 2), ("XB2", "XB1", 2), ("XC1", "XC2", 2),
                                        ("XS2", "XS1", 2), ("XS4", "XS3", 2)])

    def test_share_of_known_pieces(self):
        share = units.xhigh_share(units.find_units([CASES / "units_typed.sp"]), RESISTANCES)
        self.assertEqual(share.count, 10)
        self.assertAlmostEqual(share.mean, (8 * 0.45 + 2 * 0.2) / 10)
        self.assertAlmostEqual(share.low, 0.2)
        self.assertAlmostEqual(share.high, 0.45)

    def test_extraction_with_parasitics(self):
        found = units.find_units([CASES / "units_extracted.spice"])
        self.assertEqual(names(found), [("X1", "X0", 1)])

    def test_no_pairs_is_single_xhigh(self):
        self.assertEqual(units.xhigh_share(units.Units([]), {}), units.Share(0, 1.0, 1.0, 1.0))

    def test_missing_file_fails(self):
        with self.assertRaises(units.NetlistError):
            units.find_units([CASES / "no_such_netlist.sp"])

    def test_unended_subcircuit_fails(self):
        with self.assertRaises(units.NetlistError):
            units.find_units([CASES / "units_unended.sp"])

    def test_piece_without_body_fails(self):
        with self.assertRaises(units.NetlistError):
            units.find_units([CASES / "units_short_piece.sp"])


class Pieces(unittest.TestCase):
    def test_array_unit_in_ngspice(self):
        header = (CASES / "tt_header.spice").read_text().replace("PDK_ROOT_DIR", PDK)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text(header)
            found, share = units.measure([CASES / "units_extracted.spice"], path, Path(folder))
        # 7.37 kohm/um of xhigh_po against 1.0 kohm/um of high_po
        self.assertEqual(share.count, 1)
        self.assertEqual(len(found.pairs), 1)
        self.assertAlmostEqual(share.mean, 0.45, delta=0.01)


class KitCoefficient(unittest.TestCase):
    def test_res_high_card(self):
        header = (CASES / "sample_header.spice").read_text().replace("PDK_ROOT_DIR", PDK)
        tc1, tc2, tnom = units.xhigh_po_coefficients(header)
        self.assertAlmostEqual(tc1, -1.47e-3 - 5e-7 * 2300)
        self.assertAlmostEqual(tc2, 2.7e-6)
        self.assertEqual(tnom, 25)

    def test_header_without_card_fails(self):
        with self.assertRaises(units.NetlistError):
            units.xhigh_po_coefficients(".temp 27\n")


if __name__ == "__main__":
    unittest.main()
