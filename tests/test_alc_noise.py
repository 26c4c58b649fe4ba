import math
import unittest

from hoappg import bench, simulate


class AlcShares(unittest.TestCase):
    DEVICES = {
        "xchip.xalc.xmsrc": 3e-13,
        "xchip.xalc.xrsrc": 4e-13,
        "xchip.xalc.xns1": 1e-13,
        "xchip.xalc.xrs12": 2e-13,
        "xchip.xalc.xpb": 1e-13,
        "xchip.xtia.xmn1": 9e-13,
    }

    def test_groups_add_in_power(self):
        shares = bench.alc_shares(self.DEVICES)
        self.assertAlmostEqual(shares["alc_source"], 5e-13, delta=1e-18)
        self.assertAlmostEqual(shares["alc_sink"], math.sqrt(5) * 1e-13, delta=1e-18)
        self.assertAlmostEqual(shares["alc"], math.sqrt(31) * 1e-13, delta=1e-18)

    def test_source_resistor_is_not_the_sink(self):
        shares = bench.alc_shares({**self.DEVICES, "xchip.xalc.xrsrc": 40e-13})
        self.assertAlmostEqual(shares["alc_sink"], math.sqrt(5) * 1e-13, delta=1e-18)

    def test_missing_sink_fails(self):
        devices = {name: value for name, value in self.DEVICES.items() if "xns" not in name and "xrs1" not in name}
        with self.assertRaises(simulate.SimulationError):
            bench.alc_shares(devices)

    def test_no_alc_fails(self):
        with self.assertRaises(simulate.SimulationError):
            bench.alc_shares({"xchip.xtia.xmn1": 9e-13})


if __name__ == "__main__":
    unittest.main()
