"""Band-pass figures from a measured frequency response."""

import cmath
import math
from dataclasses import dataclass


class FitError(ValueError):
    pass


@dataclass
class BandPass:
    f0: float    # Hz
    q: float
    gain: float  # response at f0, signed, in the unit of the data

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.gain))


def _solve3(matrix, vector):
    rows = [list(matrix[i]) + [vector[i]] for i in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda i: abs(rows[i][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(3):
            if i != column:
                factor = rows[i][column] / rows[column][column]
                rows[i] = [a - factor * b for a, b in zip(rows[i], rows[column])]
    return [rows[i][3] / rows[i][i] for i in range(3)]


def fit_bandpass(data, span=3.0, least_points=9):
    """Fit H = g (s w0/Q) / (s^2 + s w0/Q + w0^2) around the magnitude peak.

    data is [(frequency, complex)] in any order. Points within a factor of
    span of the peak are used, and the fit is linear in the coefficients of
    H (s^2 + a s + b) = c s, with s scaled to the peak to keep it well
    conditioned.
    """
    data = sorted(data, key=lambda row: row[0])
    if len(data) < least_points:
        raise FitError(f"{len(data)} points, need {least_points}")
    peak = max(range(len(data)), key=lambda i: abs(data[i][1]))
    if peak == 0 or peak == len(data) - 1:
        raise FitError("magnitude peak at the edge of the sweep")
    f_peak = data[peak][0]
    window = [(f, h) for f, h in data if f_peak / span <= f <= f_peak * span]
    if len(window) < least_points:
        raise FitError(f"{len(window)} points near the peak, need {least_points}")

    normal = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for frequency, response in window:
        s = 1j * frequency / f_peak
        target = response * s * s
        coefficients = (-s * response, -response, s)
        for part in (lambda z: z.real, lambda z: z.imag):
            row = [part(c) for c in coefficients]
            value = part(target)
            for i in range(3):
                right[i] += row[i] * value
                for j in range(3):
                    normal[i][j] += row[i] * row[j]
    a, b, c = _solve3(normal, right)
    if a <= 0 or b <= 0:
        raise FitError(f"no stable band-pass fits (a={a:g}, b={b:g})")

    w0 = math.sqrt(b)
    return BandPass(f0=f_peak * w0, q=w0 / a, gain=c / a)


def response_at(data, frequency):
    """Linear interpolation of the complex response on a log frequency axis."""
    data = sorted(data, key=lambda row: row[0])
    for (f1, h1), (f2, h2) in zip(data, data[1:]):
        if f1 <= frequency <= f2:
            t = math.log(frequency / f1) / math.log(f2 / f1)
            magnitude = abs(h1) ** (1 - t) * abs(h2) ** t
            phase = cmath.phase(h1) + t * _wrap(cmath.phase(h2) - cmath.phase(h1))
            return cmath.rect(magnitude, phase)
    raise FitError(f"{frequency} Hz is outside the sweep")


def _wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi
