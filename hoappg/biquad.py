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


def measure_bandpass(data, least_points=9):
    """Centre frequency, Q and gain of a measured band-pass response.

    f0 is the geometric mean of the two -3 dB frequencies, Q is f0 over
    their distance, and the gain is the peak, signed by the real part of the
    response there. For a second-order band-pass these equal its w0, Q and
    gain exactly, and they stay meaningful when further poles (the TIA's)
    bend the response, where a biquad fit would not. Magnitudes are
    interpolated in dB against log frequency.
    """
    data = sorted(data, key=lambda row: row[0])
    if len(data) < least_points:
        raise FitError(f"{len(data)} points, need {least_points}")
    decibels = [20 * math.log10(abs(h)) if abs(h) > 0 else -math.inf for _, h in data]
    logs = [math.log(f) for f, _ in data]
    peak = max(range(len(data)), key=lambda i: decibels[i])
    if peak == 0 or peak == len(data) - 1:
        raise FitError("magnitude peak at the edge of the sweep")

    # parabola through the three points around the peak
    x0, x1, x2 = logs[peak - 1:peak + 2]
    y0, y1, y2 = decibels[peak - 1:peak + 2]
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    c = y1 - a * x1 * x1 - b * x1
    top = c - b * b / (4 * a) if a < 0 else y1
    edge = top - 20 * math.log10(math.sqrt(2))

    def crossing(indices):
        for i, j in zip(indices, indices[1:]):
            if decibels[j] <= edge < decibels[i]:
                t = (decibels[i] - edge) / (decibels[i] - decibels[j])
                return math.exp(logs[i] + t * (logs[j] - logs[i]))
        raise FitError("the response does not fall 3 dB inside the sweep")

    low = crossing(list(range(peak, -1, -1)))
    high = crossing(list(range(peak, len(data))))
    f0 = math.sqrt(low * high)
    sign = 1.0 if data[peak][1].real >= 0 else -1.0
    return BandPass(f0=f0, q=f0 / (high - low), gain=sign * 10 ** (top / 20))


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
