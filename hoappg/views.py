"""The macro's Verilog stub, written from the ports of its SPICE subcircuit."""

import re
import sys
from pathlib import Path

# Directions as seen from outside the macro. IN takes the photodiode's
# current, so it is an input though its voltage is the TIA's.
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IN": "input", "OUT": "output", "VCM": "output",
              "IREF": "input", "TRIM0": "input", "TRIM1": "input", "TRIM2": "input",
              "TRIM3": "input", "TRIM4": "input"}


class ViewError(ValueError):
    pass


def subckt_ports(text, name):
    """Ports of the named subcircuit of a SPICE netlist, in order."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise ViewError(f"no .subckt {name}")


def lef_pins(text, macro):
    """Names of the pins of a macro in a LEF file."""
    match = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text)
    if match is None:
        raise ViewError(f"no MACRO {macro}")
    return re.findall(r"(?m)^\s*PIN\s+(\S+)\s*$", match.group(1))


def verilog_ports(text, module):
    """Names of the ports of a Verilog module, from its ANSI header."""
    match = re.search(rf"(?s)\bmodule\s+{re.escape(module)}\s*\((.*?)\)\s*;", text)
    if match is None:
        raise ViewError(f"no module {module}")
    ports = []
    for item in match.group(1).split(","):
        words = item.split()
        if not words:
            raise ViewError(f"empty port in module {module}")
        ports.append(words[-1])
    return ports


def stub(name, ports):
    unknown = [port for port in ports if port not in DIRECTIONS]
    if unknown:
        raise ViewError(f"no direction for {', '.join(unknown)}")
    lines = [f"// Black-box stub of the {name} macro, written by hoappg.views from spice/{name}.sp.",
             "(* blackbox *)", f"module {name} ("]
    lines += [f"    {DIRECTIONS[port]} wire {port}{',' if index < len(ports) - 1 else ''}"
              for index, port in enumerate(ports)]
    lines += [");", "endmodule", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m hoappg.views SUBCKT_FILE VERILOG_OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    name = source.stem
    try:
        text = stub(name, subckt_ports(source.read_text(), name))
    except (OSError, ViewError) as error:
        print(f"hoappg.views: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
