import math
import subprocess
import tempfile
import unittest
from pathlib import Path

from hoappg import acdata, biquad

CASES = Path(__file__).resolve().parent / "cases"


class AnalyticBandPass(unittest.TestCase):
    def test_known_biquad(self):
        result = biquad.measure_bandpass(acdata.read_wrdata(CASES / "biquad_100k_q1.txt", 201, 10e3, 1e6))
        self.assertAlmostEqual(result.f0 / 100e3, 1, delta=1e-4)
        self.assertAlmostEqual(result.q, 1.0, delta=1e-4)
        self.assertAlmostEqual(result.gain / 1e5, 1, delta=1e-4)
        self.assertAlmostEqual(result.gain_db, 100.0, delta=1e-3)

    def test_reversed_points_and_negative_sign(self):
        data = acdata.read_wrdata(CASES / "biquad_reversed.txt", 201, 10e3, 1e6)
        self.assertEqual([f for f, _ in data], sorted(f for f, _ in data))
        result = biquad.measure_bandpass(data)
        self.assertAlmostEqual(result.f0 / 87e3, 1, delta=1e-4)
        self.assertAlmostEqual(result.q, 1.1, delta=1e-4)
        self.assertAlmostEqual(result.gain / -1e5, 1, delta=1e-4)

    def test_order_of_points_does_not_matter(self):
        data = acdata.read_wrdata(CASES / "biquad_100k_q1.txt")
        forward = biquad.measure_bandpass(data)
        backward = biquad.measure_bandpass(list(reversed(data)))
        self.assertEqual((forward.f0, forward.q, forward.gain), (backward.f0, backward.q, backward.gain))

    def test_response_at(self):
        data = acdata.read_wrdata(CASES / "biquad_100k_q1.txt")
        value = biquad.response_at(data, 100e3)
        self.assertAlmostEqual(value.real / 1e5, 1, delta=1e-3)
        self.assertAlmostEqual(value.imag / 1e5, 0, delta=1e-3)

    def test_peak_at_edge_fails(self):
        data = [(f, h) for f, h in acdata.read_wrdata(CASES / "biquad_100k_q1.txt") if f > 100e3]
        with self.assertRaises(biquad.FitError):
            biquad.measure_bandpass(data)


class NgspiceOutput(unittest.TestCase):
    def test_rlc_from_ngspice(self):
        with tempfile.TemporaryDirectory() as folder:
            subprocess.run(["ngspice", "-b", str(CASES / "rlc_bandpass.sp")], cwd=folder,
                           check=True, capture_output=True)
            data = acdata.read_wrdata(Path(folder) / "rlc.txt", 201, 10e3, 1e6)
        result = biquad.measure_bandpass(data)
        self.assertAlmostEqual(result.f0 / (1 / (2 * math.pi * math.sqrt(0.2 * 12.5e-12))), 1, delta=1e-3)
        self.assertAlmostEqual(result.q / (1e5 * math.sqrt(12.5e-12 / 0.2)), 1, delta=1e-3)
        self.assertAlmostEqual(result.gain / 1e5, 1, delta=1e-3)


class BadInput(unittest.TestCase):
    def test_truncated_ngspice_file_fails(self):
        with self.assertRaises(acdata.AcDataError):
            acdata.read_wrdata(CASES / "ac_truncated.txt", 201, 10e3, 1e6)

    def test_cut_at_a_row_boundary_fails(self):
        rows = (CASES / "ac_truncated.txt").read_text().splitlines(keepends=True)[:-1]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cut.txt"
            path.write_text("".join(rows))
            acdata.read_wrdata(path)
            with self.assertRaises(acdata.AcDataError):
                acdata.read_wrdata(path, 201, 10e3, 1e6)

    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(acdata.AcDataError):
                acdata.read_wrdata(Path(folder) / "absent.txt")
            path = Path(folder) / "garbled.txt"
            path.write_text(" frequency h h\n 1e4 nan 0\n")
            with self.assertRaises(acdata.AcDataError):
                acdata.read_wrdata(path)
            path.write_text("Error: no such vector\n")
            with self.assertRaises(acdata.AcDataError):
                acdata.read_wrdata(path)


if __name__ == "__main__":
    unittest.main()
