"""Supply rejection of the trimmed chain, referred to the photocurrent input."""

import math
from typing import NamedTuple

from . import chain, simulate
from .simulate import show

LOW_HZ = 10e3
HIGH_HZ = 1e6
# The figures' names by source and node in the deck's log.
SOURCES = {"vdd": "Vdd", "iph": "Iph"}
NODES = {"out": "v(OUT) - v(VCM)", "tia": "v(xchip.tia_out) - v(VCM)"}
# ngspice echoes six digits.
FREQUENCY_TOLERANCE = 1e-5


class Rejection(NamedTuple):
    input_a_v: float        # A at IN per V on VDD, through every path
    tia_a_v: float          # the share that arrives through TIA_OUT
    out_vdd_db: float       # |OUT - VCM| / |VDD| in dB
    tia_out_vdd_db: float   # |TIA_OUT - VCM| / |VDD| in dB
    transimpedance: float   # |OUT - VCM| / photocurrent in ohm



def rejection(supply_out, supply_tia, photo_out, photo_tia):
    """Rejection at one frequency from four complex AC values.

    supply_out and supply_tia are OUT - VCM and TIA_OUT - VCM per volt on
    VDD; photo_out and photo_tia the same per ampere of photocurrent.
    """
    values = (supply_out, supply_tia, photo_out, photo_tia)
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
        raise ValueError(f"AC values are not finite: {values}")
    if photo_out == 0 or photo_tia == 0:
        raise ValueError("no response to the photocurrent at OUT or TIA_OUT")
    if supply_out == 0 or supply_tia == 0:
        raise ValueError("no ripple at OUT or TIA_OUT: the supply's AC did not reach the chain")
    core = photo_out / photo_tia
    return Rejection(
        input_a_v=abs(supply_out / photo_out),
        tia_a_v=abs(supply_tia * core / photo_out),
        out_vdd_db=20 * math.log10(abs(supply_out)),
        tia_out_vdd_db=20 * math.log10(abs(supply_tia)),
        transimpedance=abs(photo_out))


def figure_name(source, node, label, part):
    return f"{source}_{node}_{label}_{part}"


def complex_figure(figures, source, node, label):
    """One AC value that the deck printed as real and imaginary parts."""
    parts = []
    for part in ("re", "im"):
        name = figure_name(source, node, label, part)
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise simulate.SimulationError(f"psrr: no figure {name}")
        parts.append(value)
    return complex(*parts)


def read_rejections(figures, frequencies):
    """{label: Rejection} from the figures of the deck, each frequency checked."""
    results = {}
    for label, hertz in frequencies.items():
        for source in SOURCES:
            read = figures.get(f"{source}_hz_{label}")
            if read is None or not math.isclose(read, hertz, rel_tol=FREQUENCY_TOLERANCE):
                raise simulate.SimulationError(f"psrr: the {source} run at {label} was at {read} Hz, not {hertz:g}")
        values = [complex_figure(figures, source, node, label) for source in SOURCES for node in NODES]
        try:
            results[label] = rejection(*values)
        except ValueError as error:
            raise simulate.SimulationError(f"psrr at {label}: {error}") from error
    return results


def deck_lines(frequencies):
    """The control lines of both sets of AC runs."""
    lines = ""
    for source, element in SOURCES.items():
        for other in SOURCES.values():
            lines += f"alter @{other}[acmag]={1 if other == element else 0}\n"
        for label, hertz in frequencies.items():
            lines += f"ac lin 1 {hertz:.10g} {hertz:.10g}\n"
            lines += f"let hz = real(frequency)\necho \"{source}_hz_{label} = $&hz\"\n"
            for node, quantity in NODES.items():
                for part, function in (("re", "real"), ("im", "imag")):
                    name = figure_name(source, node, label, part)
                    lines += f"let {name} = {function}({quantity})\necho \"{name} = $&{name}\"\n"
    return lines


def measure(line, code, frequencies):
    """{label: Rejection} of the chain at the code, from one deck."""
    name = f"psrr_{code}"
    deck = line.head(f"hoappg chain supply rejection, code {code}", code)
    deck += f"Vdd VDD 0 dc {{vdd}} ac 0\nIph IN 0 dc {line.photo_dc} ac 0\n"
    deck += f".control\n{chain.operating_point_lines()}{deck_lines(frequencies)}"
    deck += 'echo "run_done = 1"\n.endc\n.end\n'
    figures = simulate.run(deck, line.folder, name)
    chain.check_operating_point(figures, name)
    return read_rejections(figures, frequencies)


def bench_psrr(line, code):
    """Supply sensitivity at IN at 10 kHz, the trimmed f0 and 1 MHz."""
    f0 = line.bandpass(code).f0
    show("f0_khz", f0 / 1e3)
    results = measure(line, code, {"10k": LOW_HZ, "f0": f0, "1m": HIGH_HZ})
    for label, result in results.items():
        show(f"psrr_in_na_v_{label}", result.input_a_v * 1e9)
        show(f"psrr_tia_na_v_{label}", result.tia_a_v * 1e9)
        show(f"out_vdd_db_{label}", result.out_vdd_db)
        show(f"tia_out_vdd_db_{label}", result.tia_out_vdd_db)
        show(f"gain_dbohm_{label}", 20 * math.log10(result.transimpedance))
