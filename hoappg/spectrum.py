"""Tone amplitude and harmonic distortion from uniformly sampled data."""

import cmath
import math

from . import acdata


class SpectrumError(ValueError):
    pass


def read_wave(path):
    """[(time, value)] from a wrdata file of one real vector."""
    _, rows = acdata.read_rows(path, "time", SpectrumError)
    wave = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != 2:
            raise SpectrumError(f"{path}:{number}: expected 2 columns, got {len(fields)}")
        try:
            wave.append((float(fields[0]), float(fields[1])))
        except ValueError as error:
            raise SpectrumError(f"{path}:{number}: {error}") from error
    return wave


def harmonic(wave, frequency, periods, fundamental=None):
    """Complex amplitude (peak) of one frequency over the last whole periods.

    periods counts periods of the fundamental, which is frequency itself
    unless given, so every harmonic is taken over the same window.

    The samples must be evenly spaced, as ngspice's linearize leaves them,
    and must cover the window, so a cut-off transient fails.
    """
    if len(wave) < 16:
        raise SpectrumError(f"{len(wave)} samples")
    step = wave[1][0] - wave[0][0]
    for (t1, _), (t2, _) in zip(wave, wave[1:]):
        if not math.isclose(t2 - t1, step, rel_tol=1e-3):
            raise SpectrumError("samples are not evenly spaced")
    count = round(periods / (fundamental or frequency) / step)
    if count > len(wave) - 1:
        raise SpectrumError(f"window of {periods} periods is longer than the data")
    window = wave[-count - 1:-1]
    total = sum(value * cmath.exp(-2j * math.pi * frequency * time) for time, value in window)
    return 2 * total / count


def thd(wave, frequency, periods, harmonics=5):
    """Total harmonic distortion in dBc, from harmonics 2 to harmonics."""
    fundamental = abs(harmonic(wave, frequency, periods))
    if fundamental == 0:
        raise SpectrumError("no fundamental")
    rest = math.sqrt(sum(abs(harmonic(wave, k * frequency, periods, frequency)) ** 2
                         for k in range(2, harmonics + 1)))
    return 20 * math.log10(rest / fundamental), fundamental
