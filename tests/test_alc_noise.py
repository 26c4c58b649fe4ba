import math
import unittest

from hoappg import bench, simulate


class AlcShares(unittest.TestCase):
    DEVICES = {
        "xchip.xfront.xalc.xmsrc": 3e-13,
        "xchip.xfront.xalc.xrsrc": 4e-13,
        "xchip.xfront.xalc.xns1": 1e-13,
        "xchip.xfront.xalc.xrs12": 2e-13,
        "xchip.xfront.xalc.xpb": 1e-13,
        "xchip.xfront.xtia.xmn1": 9e-13,
    }

    # The same devices in an extraction, told by their nets
    EXTRACTED = {
        "xchip.xfront.x7": 3e-13,
        "xchip.xfront.x3": 4e-13,
        "xchip.xfront.x12": 1e-13,
        "xchip.xfront.x40": 2e-13,
        "xchip.xfront.x2": 1e-13,
        "xchip.xfront.x0": 9e-13,
        "xchip.xfront.x5": 7e-13,
    }
    NETS = {
        "x7": ("in", "gate", "xalc_src", "vdd"),
        "x3": ("vdd", "xalc_src", "vss"),
        "x12": ("in", "xalc_nf", "xalc_ss", "vss"),
        "x40": ("xalc_rs4", "vss", "vss"),
        "x2": ("ib_alc", "ib_alc", "vdd", "vdd"),
        "x0": ("xtia_mir", "in", "xtia_tail", "vss"),
        "x5": ("ib_alc", "xbias_vc", "xbias_d6", "vss"),
    }

    def test_groups_add_in_power(self):
        shares = bench.alc_shares(self.DEVICES)
        self.assertAlmostEqual(shares["alc_source"], 5e-13, delta=1e-18)
        self.assertAlmostEqual(shares["alc_sink"], math.sqrt(5) * 1e-13, delta=1e-18)
        self.assertAlmostEqual(shares["alc"], math.sqrt(31) * 1e-13, delta=1e-18)

    def test_extraction_groups_by_nets(self):
        shares = bench.alc_shares(self.EXTRACTED, self.NETS)
        self.assertAlmostEqual(shares["alc_source"], 5e-13, delta=1e-18)
        self.assertAlmostEqual(shares["alc_sink"], math.sqrt(5) * 1e-13, delta=1e-18)
        self.assertAlmostEqual(shares["alc"], math.sqrt(31) * 1e-13, delta=1e-18)

    def test_bias_cascode_on_the_alc_line_is_not_the_alc(self):
        self.assertEqual(bench.alc_groups("xchip.xfront.x5", self.NETS), [])

    def test_unknown_extracted_device_fails(self):
        with self.assertRaises(simulate.SimulationError):
            bench.alc_shares({**self.EXTRACTED, "xchip.xfront.x99": 1e-13}, self.NETS)

    def test_source_resistor_is_not_the_sink(self):
        shares = bench.alc_shares({**self.DEVICES, "xchip.xfront.xalc.xrsrc": 40e-13})
        self.assertAlmostEqual(shares["alc_sink"], math.sqrt(5) * 1e-13, delta=1e-18)

    def test_missing_sink_fails(self):
        devices = {name: value for name, value in self.DEVICES.items() if "xns" not in name and "xrs1" not in name}
        with self.assertRaises(simulate.SimulationError):
            bench.alc_shares(devices)

    def test_no_alc_fails(self):
        with self.assertRaises(simulate.SimulationError):
            bench.alc_shares({"xchip.xfront.xtia.xmn1": 9e-13})


if __name__ == "__main__":
    unittest.main()
