#!/usr/bin/env python3
"""Writes a Yosys JSON netlist of kit standard cells as a SPICE subcircuit, with the kit's port order."""

import argparse
import json
import re
import sys
from pathlib import Path


def kit_ports(spice_path):
    ports = {}
    text = Path(spice_path).read_text()
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*(?:\n\+[^\n]*)*)", text):
        words = match[2].replace("\n+", " ").split()
        ports[match[1]] = [word for word in words if "=" not in word]
    return ports


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str):
                continue
            label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
            names.setdefault(bit, re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$")).strip("_"))
    return names


def convert(netlist, top, ports, order, supplies):
    module = netlist["modules"][top]
    names = net_names(module)
    constants = {"0": supplies[1], "1": supplies[0]}
    pin_nets = {}
    aliases = []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise SystemExit(f"port {name} is a bus; only single-bit ports are written")
        bit = port["bits"][0]
        if isinstance(bit, str) or names[bit] in pin_nets:
            aliases.append((name, bit))
        else:
            pin_nets[names[bit]] = name

    def node(bit):
        if isinstance(bit, str):
            return constants[bit]
        label = names[bit]
        return pin_nets.get(label, label).upper() if label in pin_nets else f"n_{label}"

    missing = [pin for pin in order if pin.lower() not in {name.lower() for name in module["ports"]}]
    if missing:
        raise SystemExit(f"the module has no port {', '.join(missing)}")
    lines = [f"* {top}: written by scripts/netlist_to_spice.py from the Yosys netlist, do not edit",
             f".subckt {top} {' '.join(order)} {' '.join(supplies)}"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"cell {name} is a {kind}, which the kit's SPICE does not define")
        connections = {pin: node(bits[0]) for pin, bits in cell["connections"].items()}
        nodes = []
        for pin in ports[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(supplies[0] if pin == "VDD" else supplies[1])
            elif pin in connections:
                nodes.append(connections[pin])
            else:
                raise SystemExit(f"cell {name} ({kind}) leaves pin {pin} unconnected")
        lines.append(f"X{index} {' '.join(nodes)} {kind}")
    # an output that shares its net with another port, or is constant, gets a buffer of its own
    for index, (name, bit) in enumerate(aliases):
        if module["ports"][name]["direction"] != "output":
            raise SystemExit(f"input {name} shares a net with another port")
        lines.append(f"XALIAS{index} {name.upper()} {node(bit)} {supplies[0]} {supplies[1]} sg13g2_buf_1")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("--top", required=True)
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--ports", required=True, help="the subcircuit's port order, comma-separated")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    netlist = json.loads(Path(args.json).read_text())
    order = [pin.upper() for pin in args.ports.split(",")]
    text = convert(netlist, args.top, kit_ports(args.kit_spice), order, ("VDD", "VSS"))
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
