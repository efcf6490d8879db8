#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VDD", "VSS"}
OUTPUT_PINS = {"Q", "Q_N", "Y", "X", "Z", "L_HI", "L_LO", "GCLK"}

# Nets of the power switch: the wrapper drives the gate, the script adds the header and its drain
HEADER_GATE = "header_gate"
CORE_SUPPLY = "vdd_core"


def fail(message):
    sys.exit(f"gates_to_spice: {message}")


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                fail(f"{path} starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def cell_pins(path):
    pins = {}
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        fail(f"no .subckt in {path}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# CORE NETLIST
def core_netlist(netlist_path, cells_path, module, subckt):
    design = json.loads(Path(netlist_path).read_text())
    if module not in design.get("modules", {}):
        fail(f"{netlist_path} has no module {module}")
    body = design["modules"][module]
    pins = cell_pins(cells_path)

    net_names, ports = {}, []
    for port, entry in body["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            name = spice_name(port if len(bits) == 1 else f"{port}{index}")
            if bit in net_names:
                fail(f"ports {net_names[bit]} and {name} share one net; run insbuf before writing the netlist")
            if not isinstance(bit, int):
                fail(f"port {name} is tied to the constant {bit}")
            net_names[bit] = name
            ports.append((name, entry["direction"]))

    def net(bit, where):
        if not isinstance(bit, int):
            fail(f"{where} is tied to the constant {bit}; map constants to tie cells first")
        return net_names.setdefault(bit, f"n{bit}")

    lines = [f".subckt {subckt} {' '.join(name for name, _ in ports)} VDD VSS"]
    for number, (instance, cell) in enumerate(body["cells"].items(), 1):
        kind = cell["type"]
        if kind not in pins:
            fail(f"cell {instance} is a {kind}, which the kit's SPICE does not define")
        connections = cell["connections"]
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
            elif pin in connections:
                if len(connections[pin]) != 1:
                    fail(f"pin {pin} of {instance} is {len(connections[pin])} bits wide")
                nodes.append(net(connections[pin][0], f"pin {pin} of {instance}"))
            elif pin in OUTPUT_PINS:
                nodes.append(f"unused_{number}_{pin}")
            else:
                fail(f"input {pin} of {instance} ({kind}) is not connected")
        extra = set(connections) - set(pins[kind])
        if extra:
            fail(f"{instance} ({kind}) has pins {sorted(extra)} that the kit's SPICE lacks")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {subckt}")
    return ports, lines


# WRAPPER
def gates_wrapper(wrapper_path, ports, core_subckt, name, switch_size):
    """The wrapper's subcircuit with its bridges and d_cosim replaced by the header and the synthesised core."""
    lines = spice_lines(wrapper_path)
    models = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model":
            models[words[1].lower()] = words[2].lower()

    def vectors(line):
        found = re.findall(r"\[([^\]]*)\]", line)
        return [group.split() for group in found], line.split("]")[-1].split()[0].lower()

    inputs = [port for port, direction in ports if direction == "input"]
    outputs = [port for port, direction in ports if direction == "output"]
    bridges, kept, header = {}, [], None
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            header = words
        elif first == ".model":
            continue
        elif first.startswith("a"):
            groups, model = vectors(line)
            kind = models.get(model)
            if kind not in ("adc_bridge", "dac_bridge", "d_cosim") or len(groups) != 2 or kind in bridges:
                fail(f"{wrapper_path}: unexpected XSPICE line '{line}'")
            bridges[kind] = groups
        elif first == ".ends":
            continue
        elif header:
            kept.append(line)
    if header is None or set(bridges) != {"adc_bridge", "dac_bridge", "d_cosim"}:
        fail(f"{wrapper_path} needs one subcircuit with an adc_bridge, a d_cosim and a dac_bridge")

    analog_in, digital_in = bridges["adc_bridge"]
    digital_out, analog_out = bridges["dac_bridge"]
    if bridges["d_cosim"] != [digital_in, digital_out]:
        fail(f"{wrapper_path}: the bridges and the d_cosim instance do not carry the same vectors")
    if len(analog_in) != len(inputs):
        fail(f"{wrapper_path}: adc_bridge nodes {analog_in} do not follow the core inputs {inputs}")
    for node, port in zip(analog_in, inputs):
        if node not in (port, f"{port}_in"):
            fail(f"{wrapper_path}: adc_bridge node {node} sits where the core has {port}")
    if len(analog_out) != len(outputs):
        fail(f"{wrapper_path}: dac_bridge nodes {analog_out} do not follow the core outputs {outputs}")
    for node, port in zip(analog_out, outputs):
        if node != f"{port}_out":
            fail(f"{wrapper_path}: dac_bridge node {node} sits where the core has {port}")

    nodes = {node for line in kept for node in line.split()[1:]}
    if HEADER_GATE not in nodes:
        fail(f"{wrapper_path}: no cell drives {HEADER_GATE}")
    if CORE_SUPPLY in nodes:
        fail(f"{wrapper_path}: {CORE_SUPPLY} is reserved for the gated supply")

    supply, ground = header[2], header[3]
    switch = f"Xheader {CORE_SUPPLY} {HEADER_GATE} {supply} {supply} sg13_lv_pmos {switch_size} m=1"
    core = f"Xcore {' '.join(analog_in)} {' '.join(analog_out)} {CORE_SUPPLY} {ground} {core_subckt}"
    return [f".subckt {name} {' '.join(header[2:])}", *kept, switch, core, f".ends {name}"]


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as sg13g2 standard cells in SPICE.")
    parser.add_argument("--netlist", required=True, help="Yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE, for pin orders")
    parser.add_argument("--module", default="cal_fsm")
    parser.add_argument("--core", required=True, help="output: the synthesised core as a subcircuit")
    parser.add_argument("--wrapper", help="cal_logic.sp, whose interface is kept around the core")
    parser.add_argument("--output", help="output: the wrapper with the core in place of d_cosim")
    parser.add_argument("--header", default="", help="size of the header pMOS, as in 'w=40u l=0.3u ng=8'")
    options = parser.parse_args()

    core_name = f"{options.module}_gates"
    ports, core_lines = core_netlist(options.netlist, options.cells, options.module, core_name)
    note = "* Synthesised with Yosys onto sg13g2_stdcell, not placed or routed"
    Path(options.core).write_text("\n".join([note, *core_lines]) + "\n")

    if options.wrapper:
        if not options.output:
            fail("--wrapper needs --output")
        if not re.fullmatch(r"w=\S+ l=\S+ ng=\d+", options.header):
            fail("--wrapper needs --header 'w=... l=... ng=...'")
        wrapper_name = f"{Path(options.wrapper).stem}_gates"
        lines = gates_wrapper(options.wrapper, ports, core_name, wrapper_name, options.header)
        include = f".include {os.path.relpath(options.core, Path(options.output).parent)}"
        Path(options.output).write_text("\n".join([note, include, *lines]) + "\n")


if __name__ == "__main__":
    main()
