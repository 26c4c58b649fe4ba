import math
import shutil
import tempfile
import unittest
from pathlib import Path

from hoappg import psrr, simulate

FREQUENCIES = {"10k": 10e3, "f0": 100309.6968, "1m": 1e6}

# A linear stand-in for the chain: TIA_OUT = 1 kohm x the photocurrent
# + 0.01 VDD, OUT = 2 TIA_OUT + 0.001 VDD, both against VCM.
STAND_IN = """* psrr stand-in
.param vdd=1.8
.subckt chip VDD IN OUT VCM
Rin IN VCM 1k
Etia tia_out tia_ripple IN VCM 1
Etia_ripple tia_ripple VCM VDD 0 0.01
Eout OUT out_ripple tia_out VCM 2
Eout_ripple out_ripple VCM VDD 0 0.001
.ends
Xchip VDD IN OUT VCM chip
Vvcm VCM 0 0.55
Vdd VDD 0 dc {vdd} ac 0
Iph IN 0 dc 1u ac 0
.control
"""


def log_text(supply_out, supply_tia, photo_out, photo_tia, frequencies=FREQUENCIES):
    """The lines that the deck prints, for the same values at every frequency."""
    lines = []
    values = {("vdd", "out"): supply_out, ("vdd", "tia"): supply_tia,
              ("iph", "out"): photo_out, ("iph", "tia"): photo_tia}
    for label, hertz in frequencies.items():
        for source in psrr.SOURCES:
            lines.append(f"{source}_hz_{label} = {hertz:.6g}")
            for node in psrr.NODES:
                value = values[source, node]
                lines.append(f"{psrr.figure_name(source, node, label, 're')} = {value.real:.6g}")
                lines.append(f"{psrr.figure_name(source, node, label, 'im')} = {value.imag:.6g}")
    return "\n".join(lines) + "\n"


class Arithmetic(unittest.TestCase):
    def test_known_answer(self):
        # 10 mV at OUT over 100 kohm is 100 nA/V; 1 mV at TIA_OUT through a
        # core of 2 over the same 100 kohm is 20 nA/V.
        result = psrr.rejection(0.01 + 0j, 0.001j, 1e5 + 0j, 5e4j)
        self.assertAlmostEqual(result.input_a_v * 1e9, 100, delta=1e-9)
        self.assertAlmostEqual(result.tia_a_v * 1e9, 20, delta=1e-9)
        self.assertAlmostEqual(result.out_vdd_db, -40, delta=1e-9)
        self.assertAlmostEqual(result.tia_out_vdd_db, -60, delta=1e-9)
        self.assertAlmostEqual(result.transimpedance, 1e5, delta=1e-6)

    def test_phase_of_the_core_counts_in_the_product_only(self):
        # The core turns TIA_OUT by -90 deg; the share's size is the same.
        turned = psrr.rejection(0.01 + 0j, 0.001 + 0j, 1e5 + 0j, 5e4j)
        straight = psrr.rejection(0.01 + 0j, 0.001 + 0j, 1e5 + 0j, 5e4 + 0j)
        self.assertAlmostEqual(turned.tia_a_v, straight.tia_a_v, delta=1e-18)

    def test_no_response_fails(self):
        with self.assertRaises(ValueError):
            psrr.rejection(0.01 + 0j, 0.001 + 0j, 0j, 5e4 + 0j)
        with self.assertRaises(ValueError):
            psrr.rejection(0.01 + 0j, 0.001 + 0j, 1e5 + 0j, 0j)
        with self.assertRaises(ValueError):
            psrr.rejection(0j, 0.001 + 0j, 1e5 + 0j, 5e4 + 0j)

    def test_not_finite_fails(self):
        with self.assertRaises(ValueError):
            psrr.rejection(complex(math.nan, 0), 0.001 + 0j, 1e5 + 0j, 5e4 + 0j)
        with self.assertRaises(ValueError):
            psrr.rejection(0.01 + 0j, 0.001 + 0j, complex(0, math.inf), 5e4 + 0j)


class Reading(unittest.TestCase):
    def test_known_figures(self):
        figures = simulate.figures_in(log_text(0.01 + 0j, 0.001j, 1e5 + 0j, 5e4j))
        results = psrr.read_rejections(figures, FREQUENCIES)
        self.assertEqual(list(results), list(FREQUENCIES))
        for result in results.values():
            self.assertAlmostEqual(result.input_a_v * 1e9, 100, delta=1e-6)
            self.assertAlmostEqual(result.tia_a_v * 1e9, 20, delta=1e-6)

    def test_missing_figure_fails(self):
        text = log_text(0.01 + 0j, 0.001j, 1e5 + 0j, 5e4j)
        lines = [line for line in text.splitlines() if not line.startswith("iph_tia_f0_im")]
        with self.assertRaises(simulate.SimulationError):
            psrr.read_rejections(simulate.figures_in("\n".join(lines)), FREQUENCIES)

    def test_garbled_figure_fails(self):
        text = log_text(0.01 + 0j, 0.001j, 1e5 + 0j, 5e4j).replace("vdd_out_1m_re = 0.01", "vdd_out_1m_re = nan")
        with self.assertRaises(simulate.SimulationError):
            psrr.read_rejections(simulate.figures_in(text), FREQUENCIES)

    def test_run_at_another_frequency_fails(self):
        text = log_text(0.01 + 0j, 0.001j, 1e5 + 0j, 5e4j).replace("iph_hz_f0 = 100310", "iph_hz_f0 = 100000")
        with self.assertRaises(simulate.SimulationError):
            psrr.read_rejections(simulate.figures_in(text), FREQUENCIES)

    def test_run_with_no_photocurrent_fails(self):
        figures = simulate.figures_in(log_text(0.01 + 0j, 0.001j, 0j, 0j))
        with self.assertRaises(simulate.SimulationError):
            psrr.read_rejections(figures, FREQUENCIES)


class Deck(unittest.TestCase):
    def test_stand_in_through_ngspice(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        deck = STAND_IN + psrr.deck_lines(FREQUENCIES) + 'echo "run_done = 1"\n.endc\n.end\n'
        results = psrr.read_rejections(simulate.run(deck, folder, "psrr_stand_in"), FREQUENCIES)
        for result in results.values():
            # OUT ripples 2 x 0.01 + 0.001 V per V; the chain gives 2 kohm.
            self.assertAlmostEqual(result.input_a_v / (0.021 / 2e3), 1, delta=1e-5)
            self.assertAlmostEqual(result.tia_a_v / (0.02 / 2e3), 1, delta=1e-5)
            self.assertAlmostEqual(result.out_vdd_db, 20 * math.log10(0.021), delta=1e-4)
            self.assertAlmostEqual(result.tia_out_vdd_db, -40, delta=1e-4)
            self.assertAlmostEqual(result.transimpedance / 2e3, 1, delta=1e-5)


if __name__ == "__main__":
    unittest.main()
