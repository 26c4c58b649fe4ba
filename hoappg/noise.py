"""Thermal noise of resistors that ngspice's .noise leaves silent."""

import math

BOLTZMANN = 1.380649e-23


def with_body_noise(input_noise, temp_c, parts):
    """Input-referred noise with each part's 4kT G added.

    input_noise is ngspice's input-referred density in A/rtHz. parts maps a
    name to (G in siemens, transfer of a current across the part to the
    output divided by the transimpedance from the input).
    """
    if not math.isfinite(input_noise) or input_noise < 0:
        raise ValueError(f"input noise {input_noise} is not a density")
    total = input_noise ** 2
    for name, (conductance, ratio) in parts.items():
        if conductance <= 0 or not math.isfinite(ratio):
            raise ValueError(f"{name}: conductance {conductance}, ratio {ratio}")
        total += 4 * BOLTZMANN * (temp_c + 273.15) * conductance * ratio ** 2
    return math.sqrt(total)
