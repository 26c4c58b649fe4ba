import math
import unittest

from hoappg import noise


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

    def test_bad_parts_fail(self):
        with self.assertRaises(ValueError):
            noise.with_body_noise(1e-12, 27, {"g": (0.0, 1.0)})
        with self.assertRaises(ValueError):
            noise.with_body_noise(float("nan"), 27, {})


if __name__ == "__main__":
    unittest.main()
