"""A plain bench deck run from the state that a supply ramp leaves.

Newton from the deck's nodesets alone finds false points of the front end
(its references have several, and gmin stepping takes the ALC to one), so
the deck's circuit first runs a ramp of its supply, and its own analyses
then start from the ramp's end state. The deck must set its supply as
`VDD vdd 0 {vdd}`, and may read the parameter ramp (1 in the ramp, 0 in
its own analyses), for example to hold a node only in the latter.
"""

import re
import sys
from pathlib import Path

from . import chain, simulate

SUPPLY = re.compile(r"(?im)^(VDD\s+vdd\s+0\s+)\{vdd\}\s*$")
# Over 20 us, as in the chain, the ramp's 2 us steps left a TIA copy latched
# at -0.7 V at slow_hot; over 100 us it ends where a 0.5 us step does.
RAMP = "pwl(0 0 100u {vdd})"


def split(text):
    """Circuit and control block of a deck, without its title and .end."""
    lines = text.splitlines()
    body = "\n".join(lines[1:])
    match = re.search(r"(?im)^\.control\s*$(.*?)^\.endc\s*$", body, re.DOTALL | re.MULTILINE)
    if match is None:
        raise simulate.SimulationError("the deck has no .control block")
    circuit = body[:match.start()]
    if re.search(r"(?im)^\.end\s*$", circuit):
        raise simulate.SimulationError("the deck ends before its .control block")
    return lines[0], circuit, match.group(1)


def decks(text, header, netlist, nodesets):
    """The ramp deck at a step, and the bench deck starting from nodesets."""
    title, circuit, control = split(text.replace("$ROOT", str(simulate.ROOT)))
    if len(SUPPLY.findall(circuit)) != 1:
        raise simulate.SimulationError("the deck must set its supply once as VDD vdd 0 {vdd}")
    head = f"* {title}\n.include {header}\n.include {netlist}\n"

    def ramp(step):
        return (head + ".param ramp=1\n" + SUPPLY.sub(lambda match: match.group(1) + RAMP, circuit)
                + chain.ramp_lines(step, "ramp") + ".end\n")
    bench = (head + ".param ramp=0\n" + circuit + f"\n.include {nodesets}\n.control{control}"
             + "echo \"run_done = 1\"\n.endc\n.end\n")
    return ramp, bench


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m hoappg.settled DECK", file=sys.stderr)
        return 2
    deck = Path(argv[1])
    header_text, netlist, folder = simulate.sign_off_files()
    header = folder / "settled_header.spice"
    header.write_text(header_text)
    nodesets = folder / "ramp.spice"
    ramp, bench = decks(deck.read_text(), header, netlist, nodesets)

    voltages = chain.ramp_state(ramp, lambda text: simulate.run(text, folder, "ramp"), folder / "ramp.raw")
    chain.write_nodesets(voltages, nodesets)

    name = deck.stem
    simulate.run(bench, folder, name)
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        match = simulate.FIGURE.match(line)
        if match and match.group(1) != "run_done":
            print(line.strip(), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except simulate.SimulationError as error:
        print(f"hoappg.settled: {error}", file=sys.stderr)
        sys.exit(1)
