"""Reading of ngspice AC data written by wrdata."""

import math


class AcDataError(ValueError):
    pass


def read_rows(path, first_name, error):
    """The header and the data rows of a wrdata file, each split into fields.

    The header must start with first_name (the scale), or the file is
    refused with error, as is a file that cannot be read.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as reason:
        raise error(f"{path}: {reason}") from reason
    if not lines or lines[0][0].lower() != first_name:
        raise error(f"{path}: no wrdata header")
    return lines[0], lines[1:]


def read_wrdata(path, points=None, fstart=None, fstop=None):
    """Return [(frequency, complex value)] sorted by frequency.

    The file is one vector written by `wrdata` with wr_singlescale and
    wr_vecnames: a header row, then frequency, real and imaginary part.
    With points, fstart and fstop given, a file that holds fewer rows or
    ends early is refused, so a cut-off run never reads as a result.
    """
    _, rows = read_rows(path, "frequency", AcDataError)
    data = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != 3:
            raise AcDataError(f"{path}:{number}: expected 3 columns, got {len(fields)}")
        try:
            frequency, real, imag = (float(field) for field in fields)
        except ValueError as error:
            raise AcDataError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in (frequency, real, imag)):
            raise AcDataError(f"{path}:{number}: value is not finite")
        data.append((frequency, complex(real, imag)))
    data.sort(key=lambda row: row[0])

    if len({frequency for frequency, _ in data}) != len(data):
        raise AcDataError(f"{path}: repeated frequency")
    if points is not None and len(data) != points:
        raise AcDataError(f"{path}: {len(data)} points, expected {points}")
    if fstart is not None and (not data or not math.isclose(data[0][0], fstart, rel_tol=1e-6)):
        raise AcDataError(f"{path}: sweep does not start at {fstart} Hz")
    if fstop is not None and (not data or not math.isclose(data[-1][0], fstop, rel_tol=1e-6)):
        raise AcDataError(f"{path}: sweep does not reach {fstop} Hz")
    return data
