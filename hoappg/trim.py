"""Five-bit f0 trim: binary search at 1.8 V and 27 C, code held over the corner."""

import re

BITS = 5
CODES = range(2 ** BITS)
NOMINAL_CODE = 13
TARGET_HZ = 100e3
SEARCH_TEMP = 27
SEARCH_VDD = 1.8


class TrimError(RuntimeError):
    pass


def choose(candidates, target=TARGET_HZ):
    """The code whose f0 lies nearest the target; the lower code on a tie."""
    if not candidates:
        raise TrimError("no code measured")
    return min(candidates, key=lambda item: (abs(item[1] - target), item[0]))[0]


def search(measure_f0, target=TARGET_HZ):
    """Successive approximation on a code whose f0 rises with the code.

    measure_f0(code) returns f0 in Hz. The search keeps the highest code
    whose f0 is at or below the target, then compares it with the next code
    up, because either neighbour can be the nearer one. Returns the code and
    the dict of every f0 measured.
    """
    measured = {}

    def f0(code):
        if code not in measured:
            measured[code] = measure_f0(code)
        return measured[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if f0(trial) <= target:
            code = trial
    neighbours = [code] + ([code + 1] if code + 1 in CODES else [])
    best = choose([(c, f0(c)) for c in neighbours], target)
    return best, measured


def code_bits(code):
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES[-1]}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def search_header(header):
    """The corner's header moved to the search conditions, 1.8 V and 27 C.

    Only the .temp and vdd lines change. The process, res and cap corner and
    the seed stay, so a mismatch sample keeps its draw through the search
    and the measurement.
    """
    header, temps = re.subn(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {SEARCH_TEMP}", header)
    header, vdds = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={SEARCH_VDD}", header)
    if temps != 1 or vdds != 1:
        raise TrimError(f"header has {temps} .temp and {vdds} vdd lines, expected one each")
    return header
