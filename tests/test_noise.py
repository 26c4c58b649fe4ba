import math
import shutil
import tempfile
import unittest
from pathlib import Path

from hoappg import noise, simulate

CASES = Path(__file__).resolve().parent / "cases"
KT = noise.BOLTZMANN * 300.0

# noise_devices.sp: 1 kohm (200 + 800 in one kit-like cell), 3 kohm and a
# 20 uS level-1 device all on the input node, which sees 750 ohm.
TRANSIMPEDANCE = 750.0
EXPECTED = {
    "xa.xr1": math.sqrt(4 * KT / 1e3),
    "r2": math.sqrt(4 * KT / 3e3),
    "xa.xm1": math.sqrt(8 / 3 * KT * 20e-6),
}


class BodyNoise(unittest.TestCase):
    def test_one_resistor_at_the_input(self):
        # 100 kohm at 300 K gives 0.4070 pA/rtHz
        total = noise.with_body_noise(0.0, 300 - 273.15, {"rf": (10e-6, 1.0)})
        self.assertAlmostEqual(total * 1e12, 0.40701, delta=1e-4)

    def test_parts_add_in_power(self):
        alone = noise.with_body_noise(0.0, 27, {"g": (20e-6, 0.5)})
        total = noise.with_body_noise(1e-12, 27, {"g": (20e-6, 0.5)})
        self.assertAlmostEqual(total, math.hypot(1e-12, alone), delta=1e-18)
        self.assertAlmostEqual(alone ** 2, 4 * noise.BOLTZMANN * 300.15 * 20e-6 * 0.25, delta=1e-30)

    def test_shares_of_each_part(self):
        shares = noise.body_shares(300 - 273.15, {"rf": (10e-6, 1.0), "g2": (40e-6, -0.5)})
        self.assertAlmostEqual(shares["rf"] * 1e12, 0.40701, delta=1e-4)
        self.assertAlmostEqual(shares["g2"] * 1e12, 0.40701, delta=1e-4)

    def test_bad_parts_fail(self):
        with self.assertRaises(ValueError):
            noise.with_body_noise(1e-12, 27, {"g": (0.0, 1.0)})
        with self.assertRaises(ValueError):
            noise.with_body_noise(float("nan"), 27, {})


class DeviceShares(unittest.TestCase):
    def check(self, shares):
        self.assertEqual(sorted(shares), sorted(EXPECTED))
        for name, value in EXPECTED.items():
            self.assertAlmostEqual(shares[name] / value, 1, delta=1e-3, msg=name)

    def test_known_devices(self):
        self.check(noise.device_shares(CASES / "noise_devices.txt", 100e3, TRANSIMPEDANCE))

    def test_from_ngspice(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        simulate.run((CASES / "noise_devices.sp").read_text(), folder, "noise_devices")
        self.check(noise.device_shares(folder / "noise_devices.txt", 100e3, TRANSIMPEDANCE))

    def test_kit_instance_names(self):
        self.assertEqual(noise.instance("onoise.m.xchip.xtia.xm1.msky130_fd_pr__nfet_01v8"), "xchip.xtia.xm1")
        self.assertEqual(noise.instance("onoise_r.xchip.xcore.xg1.xr00.x0.rend1"), "xchip.xcore.xg1.xr00")
        self.assertEqual(noise.instance("onoise_rref"), "rref")
        self.assertEqual(noise.figure_name("xchip.xcore.xg1.xr00"), "xchip_xcore_xg1_xr00")

    def test_ranked(self):
        listed, rest = noise.ranked({"a": 1.0, "b": 3.0, "c": 0.3, "d": 0.4}, 0.5)
        self.assertEqual(listed, [("b", 3.0), ("a", 1.0)])
        self.assertAlmostEqual(rest, 0.5, delta=1e-12)


class BadDeviceNoise(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.lines = (CASES / "noise_devices.txt").read_text().splitlines(keepends=True)

    def read(self, text, frequency=100e3):
        path = self.folder / "bad.txt"
        path.write_text(text)
        return noise.device_shares(path, frequency, TRANSIMPEDANCE)

    def test_missing_file_fails(self):
        with self.assertRaises(noise.NoiseDataError):
            noise.device_shares(self.folder / "absent.txt", 100e3, TRANSIMPEDANCE)

    def test_cut_row_fails(self):
        with self.assertRaises(noise.NoiseDataError):
            self.read("".join(self.lines[:2]) + self.lines[2][:60])

    def test_absent_frequency_fails(self):
        with self.assertRaises(noise.NoiseDataError):
            self.read("".join(self.lines), 120e3)

    def test_plot_without_devices_fails(self):
        with self.assertRaises(noise.NoiseDataError):
            noise.device_shares(CASES / "biquad_100k_q1.txt", 100e3, TRANSIMPEDANCE)

    def test_garbled_value_fails(self):
        fields = self.lines[2].split()
        fields[5] = "nan"
        with self.assertRaises(noise.NoiseDataError):
            self.read(self.lines[0] + " ".join(fields) + "\n")
        fields[5] = "0.0.1"
        with self.assertRaises(noise.NoiseDataError):
            self.read(self.lines[0] + " ".join(fields) + "\n")

    def test_total_against_parts_fails(self):
        header = self.lines[0].split()
        fields = self.lines[2].split()
        column = header.index("onoise_r2")
        fields[column] = str(2 * float(fields[column]))
        with self.assertRaises(noise.NoiseDataError):
            self.read(self.lines[0] + " ".join(fields) + "\n")

    def test_zero_transimpedance_fails(self):
        with self.assertRaises(noise.NoiseDataError):
            noise.device_shares(CASES / "noise_devices.txt", 100e3, 0.0)


if __name__ == "__main__":
    unittest.main()
