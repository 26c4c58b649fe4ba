"""Input noise of the chain: ngspice's device shares, and the resistor bodies
that its .noise leaves silent."""

import math
import re

from . import acdata

BOLTZMANN = 1.380649e-23

# A kit cell wraps its primitive, and the fixed-width resistors add a level
# named x0, so both are stripped to leave the project's own instance.
KIT_LEVELS = re.compile(r"(\.x0)?\.[^.]+$")


class NoiseDataError(ValueError):
    pass


def body_shares(temp_c, parts):
    """Each part's 4kT G referred to the input, in A/rtHz.

    parts maps a name to (G in siemens, transfer of a current across the part
    to the output divided by the transimpedance from the input).
    """
    shares = {}
    for name, (conductance, ratio) in parts.items():
        if conductance <= 0 or not math.isfinite(ratio):
            raise ValueError(f"{name}: conductance {conductance}, ratio {ratio}")
        shares[name] = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * conductance) * abs(ratio)
    return shares


def with_body_noise(input_noise, temp_c, parts):
    """Input-referred noise with each part's 4kT G added in power.

    input_noise is ngspice's input-referred density in A/rtHz.
    """
    if not math.isfinite(input_noise) or input_noise < 0:
        raise ValueError(f"input noise {input_noise} is not a density")
    shares = body_shares(temp_c, parts)
    return math.sqrt(input_noise ** 2 + sum(share ** 2 for share in shares.values()))


def instance(vector):
    """The instance that an output noise vector of the noise1 plot belongs to.

    onoise.m.xchip.xtia.xm1.msky130_fd_pr__nfet_01v8 gives xchip.xtia.xm1,
    onoise_r.xchip.xtia.xrf.x0.rend1 gives xchip.xtia.xrf and onoise_rref
    gives rref.
    """
    name = vector[len("onoise") + 1:]
    if "." not in name:
        return name
    kind, path = name.split(".", 1)
    if len(kind) != 1 or not path:
        raise NoiseDataError(f"{vector}: not a device's noise vector")
    return KIT_LEVELS.sub("", path)


def figure_name(instance_path):
    return re.sub(r"\W", "_", instance_path)


def _row_at(path, frequency):
    header, rows = acdata.read_rows(path, "frequency", NoiseDataError)
    found = None
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise NoiseDataError(f"{path}:{number}: {len(fields)} columns for {len(header)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise NoiseDataError(f"{path}:{number}: {error}") from error
        if math.isclose(values[0], frequency, rel_tol=1e-6):
            found = values
    if found is None:
        raise NoiseDataError(f"{path}: no point at {frequency:g} Hz")
    return header, found


def device_shares(path, frequency, transimpedance):
    """Each instance's noise at the input at frequency, in A/rtHz.

    path is the noise1 plot of a .noise run with one point per summary,
    written by `wrdata ... all` with wr_singlescale and wr_vecnames. Each
    primitive has a total vector and part vectors whose names extend it by
    a dot or an underscore (.id, .1overf, _thermal). The parts of every
    primitive of one instance are added in power, and the totals are only
    checked against them, so a file whose names are misread is refused.
    transimpedance is |output / input| at frequency.
    """
    if not transimpedance > 0:
        raise NoiseDataError(f"transimpedance {transimpedance} is not positive")
    header, values = _row_at(path, frequency)
    output = {}
    for name, value in zip(header[1:], values[1:]):
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if name in output:
            raise NoiseDataError(f"{path}: {name} appears twice")
        if not math.isfinite(value) or value < 0:
            raise NoiseDataError(f"{path}: {name} is {value}")
        output[name] = value
    if not output:
        raise NoiseDataError(f"{path}: no device noise; was .noise run with points per summary?")

    owners = {name: _owner(name, output) for name in output}
    parts = {}
    for name, owner in owners.items():
        if owner is not None:
            parts.setdefault(owner, []).append(output[name])
    for name, members in parts.items():
        total = math.sqrt(sum(member ** 2 for member in members))
        if not math.isclose(total, output[name], rel_tol=1e-3, abs_tol=1e-30):
            raise NoiseDataError(f"{path}: {name} is {output[name]:g} but its parts give {total:g}")

    power = {}
    for name, value in output.items():
        if name in parts:
            continue
        key = instance(owners[name] or name)
        power[key] = power.get(key, 0.0) + value ** 2
    return {key: math.sqrt(total) / transimpedance for key, total in power.items()}


def _owner(name, names):
    """The total vector that name is a part of, or None."""
    for cut in range(len(name) - 1, len("onoise"), -1):
        if name[cut] in "._" and name[:cut] in names:
            return name[:cut]
    return None


def ranked(shares, floor):
    """Shares at or above floor, largest first, and the rest added in power."""
    listed = sorted(((name, value) for name, value in shares.items() if value >= floor),
                    key=lambda item: -item[1])
    rest = math.sqrt(sum(value ** 2 for value in shares.values() if value < floor))
    return listed, rest
