"""Compensated array units of a netlist, their xhigh_po share, and the kit's law for it."""

import re
from pathlib import Path
from typing import NamedTuple

from . import simulate
from .chain import PROBE_V, PROBE_VCM

XHIGH = re.compile(r"(?i)sky130_fd_pr__res_xhigh_po(_\w+)?$")
HIGH = re.compile(r"(?i)sky130_fd_pr__res_high_po(_\w+)?$")
CAPACITOR = re.compile(r"(?i)sky130_fd_pr__cap_\w+$")
GLOBAL_NODES = {"0", "gnd"}
# nodes before the model or value, by element letter
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "w": 2,
               "j": 3, "q": 3, "m": 4, "e": 4, "g": 4, "s": 4}


class NetlistError(simulate.SimulationError):
    pass


class Piece(NamedTuple):
    name: str
    model: str
    nodes: tuple       # r0, r1, body
    parameters: tuple  # (key, value) pairs, lower case, sorted


class Device(NamedTuple):
    name: str
    nodes: tuple
    subcircuit: str    # lower case, or "" for a primitive element


class Scope:
    def __init__(self, name, ports):
        self.name = name
        self.ports = set(ports)
        self.devices = []
        self.pieces = []


class Units(NamedTuple):
    pairs: list        # (xhigh Piece, high_po Piece, instances)


# NETLIST

def _logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def _parameters(text):
    found = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s=]+)", text)
    return tuple(sorted((key.lower(), value.lower()) for key, value in found))


def _instance(fields, source, number):
    """Nodes, subcircuit name and parameter text of an X line."""
    first = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    if first < 3:
        raise NetlistError(f"{source}:{number}: {fields[0]} names no nodes and subcircuit")
    return tuple(field.lower() for field in fields[1:first - 1]), fields[first - 1].lower(), " ".join(fields[first:])


def parse(paths):
    """The scopes of the netlist files, by lower-case subcircuit name; "" is the top level."""
    scopes = {"": Scope("", [])}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        stack = [scopes[""]]
        for number, line in _logical_lines(path.read_text(errors="replace"), path):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if len(fields) < 2:
                    raise NetlistError(f"{path}:{number}: .subckt without a name")
                name = fields[1].lower()
                if name in scopes:
                    raise NetlistError(f"{path}:{number}: subcircuit {fields[1]} is defined twice")
                ports = [field.lower() for field in fields[2:] if "=" not in field and field.lower() != "params:"]
                scopes[name] = Scope(name, ports)
                stack.append(scopes[name])
            elif keyword == ".ends":
                if len(stack) == 1:
                    raise NetlistError(f"{path}:{number}: .ends without .subckt")
                stack.pop()
            elif keyword in (".include", ".inc", ".lib"):
                raise NetlistError(f"{path}:{number}: {fields[0]} is not followed by the unit search")
            elif keyword.startswith("."):
                continue

            # The extraction puts parasitic capacitors on every joint. They
            # carry no current in series, so capacitors touch no node here.
            elif keyword[0] == "x":
                nodes, subcircuit, parameters = _instance(fields, path, number)
                scope = stack[-1]
                if XHIGH.match(subcircuit) or HIGH.match(subcircuit):
                    if len(nodes) != 3:
                        raise NetlistError(f"{path}:{number}: {fields[0]} has {len(nodes)} nodes, expected 3")
                    scope.pieces.append(Piece(fields[0], subcircuit, nodes, _parameters(parameters)))
                if not CAPACITOR.match(subcircuit):
                    scope.devices.append(Device(fields[0], nodes, subcircuit))
            elif keyword[0] in NODE_COUNTS:
                count = NODE_COUNTS[keyword[0]]
                if len(fields) < count + 1:
                    raise NetlistError(f"{path}:{number}: {fields[0]} has fewer than {count} nodes")
                if keyword[0] != "c":
                    scope.devices.append(Device(fields[0], tuple(f.lower() for f in fields[1:count + 1]), ""))
            else:
                raise NetlistError(f"{path}:{number}: unknown element {fields[0]}")
        if len(stack) != 1:
            raise NetlistError(f"{path}: .subckt {stack[-1].name} has no .ends")
    return scopes


def _pairs(scope):
    """xhigh_po and high_po pieces joined by a node that no other device touches.

    In a string of units every piece can meet a partner at either end, so
    the pieces are paired along each chain from one end.
    """
    touches = {}
    for device in scope.devices:
        for node in device.nodes:
            touches[node] = touches.get(node, 0) + 1
    pieces = {piece.name: piece for piece in scope.pieces}
    neighbours = {name: [] for name in pieces}
    for piece in scope.pieces:
        if not XHIGH.match(piece.model):
            continue
        for end in piece.nodes[:2]:
            if touches.get(end) != 2 or end in scope.ports or end in GLOBAL_NODES:
                continue
            partner = [other for other in scope.pieces
                       if other.name != piece.name and HIGH.match(other.model) and end in other.nodes[:2]]
            if len(partner) == 1:
                neighbours[piece.name].append(partner[0].name)
                neighbours[partner[0].name].append(piece.name)

    pairs, seen = [], set()
    ends = [name for name in pieces if len(neighbours[name]) == 1]
    for start in ends + list(pieces):
        if start in seen or not neighbours[start]:
            continue
        chain, previous, current = [], None, start
        while current is not None and current not in seen:
            seen.add(current)
            chain.append(current)
            following = [name for name in neighbours[current] if name != previous and name not in seen]
            previous, current = current, (following[0] if following else None)
        for first, second in zip(chain[0::2], chain[1::2]):
            one, other = pieces[first], pieces[second]
            pairs.append((one, other) if XHIGH.match(one.model) else (other, one))
    return pairs


def instance_counts(scopes):
    """How many times each scope is placed, counting from scopes that no other places."""
    placed_in = {name: [] for name in scopes}
    for scope in scopes.values():
        for device in scope.devices:
            if device.subcircuit in scopes:
                placed_in[device.subcircuit].append(scope.name)
    counts = {}

    def count(name, path=()):
        if name in path:
            raise NetlistError(f"subcircuit {name} places itself")
        if name not in counts:
            parents = placed_in[name]
            counts[name] = sum(count(parent, path + (name,)) for parent in parents) if parents else 1
        return counts[name]

    for name in scopes:
        count(name)
    return counts


def find_units(paths):
    """Every compensated unit of the files, each pair with how many times it is placed."""
    scopes = parse(paths)
    counts = instance_counts(scopes)
    return Units([(xhigh, high, counts[name]) for name, scope in scopes.items()
                  for xhigh, high in _pairs(scope) if counts[name]])


# PIECES IN NGSPICE

def _piece_key(piece):
    return piece.model.lower(), piece.parameters


def piece_resistances(units, header, folder, name="unit_pieces"):
    """Each distinct piece's resistance from ngspice at the header's corner and temperature."""
    distinct = sorted({_piece_key(piece) for pair in units.pairs for piece in pair[:2]})
    if not distinct:
        return {}
    # read at VCM, where G1 and G2 sit
    deck = [f"* hoappg array unit pieces, {len(distinct)} distinct", f".include {header}"]
    for index, (model, parameters) in enumerate(distinct):
        values = " ".join(f"{key}={value}" for key, value in parameters)
        deck += [f"Xpiece{index} piece{index}_a piece{index}_b 0 {model} {values}",
                 f"Vpiece{index}_a piece{index}_a 0 {PROBE_VCM + PROBE_V}",
                 f"Vpiece{index}_b piece{index}_b 0 {PROBE_VCM}"]
    deck += [".control", "op"]
    for index in range(len(distinct)):
        deck += [f"let r_{index} = {PROBE_V} / abs(i(Vpiece{index}_a))", f'echo "r_{index} = $&r_{index}"']
    deck += ['echo "run_done = 1"', ".endc", ".end", ""]
    figures = simulate.run("\n".join(deck), folder, name)
    try:
        return {key: figures[f"r_{index}"] for index, key in enumerate(distinct)}
    except KeyError as error:
        raise NetlistError(f"{folder / name}.sp: no {error} printed") from error


class Share(NamedTuple):
    count: int         # compensated units placed
    mean: float        # xhigh_po share of a unit, 1 with none found
    low: float
    high: float


def xhigh_share(units, resistances):
    """The xhigh_po share of the units, over every placement."""
    if not units.pairs:
        return Share(0, 1.0, 1.0, 1.0)
    shares, count = [], 0
    for xhigh, high, instances in units.pairs:
        rx, rh = resistances[_piece_key(xhigh)], resistances[_piece_key(high)]
        shares += [rx / (rx + rh)] * instances
        count += instances
    return Share(count, sum(shares) / count, min(shares), max(shares))


def measure(paths, header, folder, name="unit_pieces"):
    """The units of the files and their xhigh_po share."""
    units = find_units(paths)
    return units, xhigh_share(units, piece_resistances(units, header, folder, name))


# KIT TEMPERATURE LAW

def xhigh_po_coefficients(header):
    """tc1, tc2 and tnom of res_xhigh_po's body at the run's res corner.

    The card gives tc1 as a function of the sheet resistance, which the
    corner's parameter file sets.
    """
    includes = re.findall(r"(?im)^\.include\s+(\S+)", header)
    cards = [Path(path) for path in includes if path.endswith("models_resistors.spice")]
    sheets = [Path(path) for path in includes if re.search(r"parameters_res_\w+\.spice$", path)]
    if len(cards) != 1 or len(sheets) != 1:
        raise NetlistError("the run's header does not name one resistor card and one res corner")
    number = r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)"
    card = re.search(r"(?is)subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.model\s+resbody\s+r\s+"
                     rf"tc1\s*=\s*\{{{number}\s*([-+])\s*{number}\s*\*\s*sw_sky130_fd_pr__res_xhigh_po_rs\}}\s+"
                     rf"tc2\s*=\s*{number}\s+tnom\s*=\s*{number}", cards[0].read_text())
    sheet = re.search(rf"(?im)^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*"
                      rf"\{{{number}\s*\+\s*corner_factor\s*\*\s*{number}\}}", sheets[0].read_text())
    factor = re.search(rf"(?im)^\.param\s+corner_factor\s*=\s*{number}", header)
    if not card or not sheet or not factor:
        raise NetlistError("res_xhigh_po's temperature law could not be read from the kit")
    rs = float(sheet.group(1)) + float(factor.group(1)) * float(sheet.group(2))
    slope = float(card.group(3)) * (-1 if card.group(2) == "-" else 1)
    return float(card.group(1)) + slope * rs, float(card.group(4)), float(card.group(5))


def kit_law(header, x_xhigh):
    """The model's parameters for res_xhigh_po's coefficients on a share x_xhigh of each unit."""
    tc1, tc2, tnom = xhigh_po_coefficients(header)
    return {"tc1": tc1, "tc2": tc2, "tnom_res": tnom, "x_xhigh": x_xhigh}
