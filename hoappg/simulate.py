"""ngspice runs of the project's decks."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?i)(^\s*error|\berror:|could not find|simulation\(s\) aborted|timestep too small|singular matrix)")


class SimulationError(RuntimeError):
    pass


ITERATION_TROUBLE = re.compile(r"(?i)(singular matrix|out of range for \^)")
RECOVERED = re.compile(r"(?i)(gmin stepping completed|source stepping completed|op finished successfully)")


def _recovered(lines, number):
    """A singular matrix or an overflow of a resistor's voltage law met on the
    way to the operating point, which a later gmin or source stepping got
    past, is not a failed run; any other is. An operating point that fails in
    the end prints its own error line."""
    if not ITERATION_TROUBLE.search(lines[number]):
        return False
    return any(RECOVERED.search(line) for line in lines[number + 1:])


def show(name, value):
    """One figure line, as signoff reads it from a command bench."""
    print(f"{name} = {value:.6g}", flush=True)


def run(deck, folder, name, osdi=()):
    """Run one deck in folder; return its figures printed as name = number.

    osdi lists compiled Verilog-A models that the deck uses. Any error
    line, a non-zero exit or a missing end of run fails the run, so a
    half-finished simulation never returns figures.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in osdi:
        if not Path(path).is_file():
            raise SimulationError(f"{path} is missing; build it with make model")
    (folder / ".spiceinit").write_text(SPICEINIT + "".join(f"osdi {path}\n" for path in osdi))
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    lines = text.splitlines()
    bad = [line for number, line in enumerate(lines)
           if FAILURE.search(line) and not _recovered(lines, number)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise SimulationError(f"{folder / name}.sp: {detail}")
    figures = figures_in(text)
    if figures.get("run_done") != 1:
        raise SimulationError(f"{folder / name}.sp: the run did not reach its end")
    return figures


def figures_in(text):
    """Every line of text printed as name = number; a later one of a name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def sign_off_files():
    """Header and cell netlist of this corner and sample from the sign-off tool."""
    paths = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(variable)
        if not value:
            raise SimulationError(f"{variable} is not set; run through signoff")
        paths.append(Path(value))
    header, netlist, folder = paths
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header.read_text(), netlist, folder
