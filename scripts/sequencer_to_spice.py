#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit of kit cell instances."""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VDD": "VDDT", "VSS": "VSS"}
PORT_ORDER = ["TCK", "TMS", "TDI", "TRST_N", "PG", "SW_EN", "PGT", "VDDT", "VSS"]


def read_subckt_ports(path):
    """Port order of every subcircuit in the kit's SPICE file."""
    ports = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return ports


def net_names(module):
    """A SPICE-safe name for every bit: the port or public net name where there is one."""
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            sys.exit(f"error: port {name} is {len(port['bits'])} bits wide, expected 1")
        names[port["bits"][0]] = name
    used = set(names.values())
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        for position, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            candidate = f"{clean}_{position}" if len(net["bits"]) > 1 else clean
            if net.get("hide_name", 0) or not candidate or candidate in used:
                candidate = f"n{bit}"
            names[bit] = candidate
            used.add(candidate)
    return names


def convert(netlist_path, kit_path, top):
    with open(netlist_path) as handle:
        design = json.load(handle)
    if top not in design.get("modules", {}):
        sys.exit(f"error: module {top} not in {netlist_path}")
    module = design["modules"][top]
    if list(module["ports"]) + ["VDDT", "VSS"] != PORT_ORDER:
        sys.exit(f"error: ports {list(module['ports'])} differ from {PORT_ORDER[:-2]}")
    kit_ports = read_subckt_ports(kit_path)
    names = net_names(module)

    instances = []
    cells = sorted(module["cells"].items(), key=lambda item: (item[1]["type"], item[0]))
    for index, (cell_name, cell) in enumerate(cells, start=1):
        cell_type = cell["type"]
        if cell_type not in kit_ports:
            sys.exit(f"error: {cell_name} is a {cell_type}, which the kit's SPICE does not define")
        connections = cell["connections"]
        unknown = set(connections) - set(kit_ports[cell_type])
        if unknown:
            sys.exit(f"error: {cell_type} has no SPICE port {sorted(unknown)}")
        nodes = []
        for pin in kit_ports[cell_type]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    sys.exit(f"error: {cell_name} pin {pin} is tied to {bits}; map constants to tie cells")
                nodes.append(names[bits[0]])
            elif cell["port_directions"].get(pin) == "output":
                nodes.append(f"open{index}_{pin}")
            else:
                sys.exit(f"error: {cell_name} input {pin} is not connected")
        instances.append(f"x{index} {' '.join(nodes)} {cell_type}")

    counts = {}
    for _, cell in cells:
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    lines = [
        f"* {top}: kit standard cells on VDDT, mapped by Yosys from rtl/{top}.sv",
        f"* {len(cells)} cells: " + ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())),
        f".subckt {top} {' '.join(PORT_ORDER)}",
        *instances,
        f".ends {top}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("kit_spice", help="sg13g2_stdcell.spice")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--top", default="test_sequencer")
    arguments = parser.parse_args()
    text = convert(arguments.netlist, arguments.kit_spice, arguments.top)
    with open(arguments.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
