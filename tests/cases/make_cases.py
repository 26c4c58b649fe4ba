"""Writes the analytic band-pass cases of tests/cases in ngspice wrdata form.

Generated files: biquad_100k_q1.txt, biquad_reversed.txt,
ac_truncated.txt, which is the ngspice output of rlc_bandpass.sp cut off
in its 120th row, and noise_devices.txt, the noise1 plot of
noise_devices.sp. Run from tests/cases.
"""

import math
import subprocess
import tempfile
from pathlib import Path


def biquad(frequency, f0, q, gain):
    s = 1j * frequency / f0
    return gain * (s / q) / (s * s + s / q + 1)


def write(name, rows):
    with open(name, "w") as handle:
        handle.write(" frequency         h                 h\n")
        for frequency, value in rows:
            handle.write(f" {frequency:.10e} {value.real:.10e} {value.imag:.10e}\n")


frequencies = [10e3 * 10 ** (k / 100) for k in range(201)]
rows = [(f, biquad(f, 100e3, 1.0, 1e5)) for f in frequencies]
write("biquad_100k_q1.txt", rows)
write("biquad_reversed.txt", [(f, biquad(f, 87e3, 1.1, -1e5)) for f in reversed(frequencies)])

with tempfile.TemporaryDirectory() as folder:
    subprocess.run(["ngspice", "-b", str(Path("rlc_bandpass.sp").resolve())], cwd=folder,
                   check=True, capture_output=True)
    lines = (Path(folder) / "rlc.txt").read_text().splitlines(keepends=True)
Path("ac_truncated.txt").write_text("".join(lines[:120]) + lines[120][:25])

with tempfile.TemporaryDirectory() as folder:
    subprocess.run(["ngspice", "-b", str(Path("noise_devices.sp").resolve())], cwd=folder,
                   check=True, capture_output=True)
    Path("noise_devices.txt").write_text((Path(folder) / "noise_devices.txt").read_text())
