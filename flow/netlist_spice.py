#!/usr/bin/env python3
import argparse
import json
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def read_subckt_pins(path):
    pins = {}
    current = None
    with open(path) as kit:
        for line in kit:
            fields = line.split()

            # a few kit cells carry on their pin list on '+' lines
            if current and fields and fields[0] == "+":
                pins[current].extend(field for field in fields[1:] if "=" not in field)
                continue

            current = None
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                current = fields[1]
                pins[current] = [field for field in fields[2:] if "=" not in field]
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_") or "n"


def name_nets(module):
    names = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                sys.exit(f"port {port} is tied to a constant")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {port} share a net")
            names[bit] = port if len(info["bits"]) == 1 else f"{port}_{index}"

    # Public names first, so internal nets keep their RTL names
    ordered = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    used = set(names.values())
    for net, info in ordered:
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            if info.get("hide_name"):
                base = "net"
            else:
                base = spice_name(net if len(info["bits"]) == 1 else f"{net}_{index}")
            candidate, count = base, 1
            while candidate in used or candidate == "net":
                candidate, count = f"{base}_{count}", count + 1
            names[bit] = candidate
            used.add(candidate)
    return names


def pin_direction(netlist, cell, pin):
    library_cell = netlist["modules"].get(cell["type"], {})
    if pin in library_cell.get("ports", {}):
        return library_cell["ports"][pin]["direction"]
    return cell.get("port_directions", {}).get(pin)


def convert(netlist, kit_pins, top, ports):
    module = netlist["modules"][top]
    if sorted(module["ports"]) != sorted(ports[:-2]) or ports[-2:] != ["VDD", "VSS"]:
        sys.exit(f"module ports {list(module['ports'])} do not match {ports}")
    names = name_nets(module)

    lines = [f".subckt {top} {' '.join(ports)}"]
    spare = 0
    anonymous = 0
    # Named instances first, then the ones synthesis made, numbered in a stable order
    cells = sorted(module["cells"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for instance, cell in cells:
        kind = cell["type"]
        if kind not in kit_pins:
            sys.exit(f"{instance}: {kind} is not a kit cell")
        connections = cell["connections"]
        signal_pins = [pin for pin in kit_pins[kind] if pin not in SUPPLIES]
        if sorted(signal_pins) != sorted(connections):
            missing = set(signal_pins) - set(connections)
            extra = set(connections) - set(signal_pins)
            if extra or any(pin_direction(netlist, cell, pin) != "output" for pin in missing):
                sys.exit(f"{instance}: pins {sorted(connections)} do not match {kind} {kit_pins[kind]}")

        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin not in connections:
                spare += 1
                nodes.append(f"unconnected_{spare}")
            else:
                bits = connections[pin]
                if len(bits) != 1 or isinstance(bits[0], str):
                    sys.exit(f"{instance}.{pin} is a constant or a bus: {bits}")
                nodes.append(names[bits[0]])
        if cell.get("hide_name"):
            anonymous += 1
            label = f"cell{anonymous}"
        else:
            label = spice_name(instance)
        lines.append(f"X{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(
        description="Write a yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("kit", help="the kit's standard cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit port order, supplies last")
    args = parser.parse_args()

    with open(args.netlist) as source:
        netlist = json.load(source)
    text = convert(netlist, read_subckt_pins(args.kit), args.top, args.ports.split())
    with open(args.output, "w") as target:
        target.write(text)


if __name__ == "__main__":
    main()
