import math
import tempfile
import unittest
from pathlib import Path

from hoappg import spectrum


def wave(amplitudes, frequency=100e3, periods=30, points_per_period=200, offset=0.45):
    step = 1 / frequency / points_per_period
    return [(n * step, offset + sum(a * math.sin(2 * math.pi * (k + 1) * frequency * n * step + 0.3 * k)
                                    for k, a in enumerate(amplitudes)))
            for n in range(periods * points_per_period + 1)]


class Harmonics(unittest.TestCase):
    def test_known_distortion(self):
        distortion, fundamental = spectrum.thd(wave([0.2, 0.002, 0.001]), 100e3, 20)
        self.assertAlmostEqual(fundamental, 0.2, delta=1e-6)
        self.assertAlmostEqual(distortion, 20 * math.log10(math.hypot(0.002, 0.001) / 0.2), delta=0.01)

    def test_tone_amplitude_not_halved(self):
        self.assertAlmostEqual(abs(spectrum.harmonic(wave([0.05]), 100e3, 20)), 0.05, delta=1e-6)

    def test_window_longer_than_data_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.harmonic(wave([0.2], periods=10), 100e3, 20)

    def test_uneven_samples_fail(self):
        data = wave([0.2])
        del data[500]
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.harmonic(data, 100e3, 20)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wave.txt"
            path.write_text(" time vo\n 0 0.1\n 1e-8\n")
            with self.assertRaises(spectrum.SpectrumError):
                spectrum.read_wave(path)


if __name__ == "__main__":
    unittest.main()
