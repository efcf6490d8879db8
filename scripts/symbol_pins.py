"""Fails unless every cells/NAME.sch has a cells/NAME.sym whose pins are its ports, by name, direction and order."""
import re
import sys
from pathlib import Path

DIRECTION = {"ipin": "in", "opin": "out", "iopin": "inout"}


def schematic_ports(path):
    ports = [(name, DIRECTION[kind]) for kind, name in
             re.findall(r"^C \{(ipin|opin|iopin)\.sym\}[^{]*\{[^}]*?\blab=([^\s}]+)", path.read_text(), re.M)]
    if not ports:
        raise ValueError(f"{path}: no ports")
    return ports


def symbol_pins(path):
    text = path.read_text()
    if not re.search(r"^K \{[^}]*\btype=subcircuit\b", text, re.M):
        raise ValueError(f"{path}: not a subcircuit symbol")
    if 'format="@name @pinlist @symname"' not in text:
        raise ValueError(f"{path}: instances would not netlist as the cell's own subcircuit")
    pins = []
    for attributes in re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{([^}]*)\}", text, re.M):
        name = re.search(r"\bname=(\S+)", attributes)
        direction = re.search(r"\bdir=(\S+)", attributes)
        if not name or not direction:
            raise ValueError(f"{path}: pin without a name or a direction: {attributes}")
        pins.append((name.group(1), direction.group(1)))
    return pins


# xschem takes the .subckt port order from the symbol when one exists, so a wrong order is silent in the netlist.
def mismatches(cells):
    found = []
    schematics = sorted(Path(cells).glob("*.sch"))
    if not schematics:
        found.append(f"{cells}: no schematics")
    for schematic in schematics:
        symbol = schematic.with_suffix(".sym")
        if not symbol.exists():
            found.append(f"{symbol}: missing")
            continue
        try:
            ports, pins = schematic_ports(schematic), symbol_pins(symbol)
        except ValueError as error:
            found.append(str(error))
            continue
        if pins != ports:
            found.append(f"{symbol}: pins {' '.join(f'{n}:{d}' for n, d in pins)}; "
                         f"schematic ports {' '.join(f'{n}:{d}' for n, d in ports)}")
    return found


def main(argv):
    cells = argv[1] if len(argv) > 1 else "cells"
    found = mismatches(cells)
    for line in found:
        print(f"symbol_pins: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
