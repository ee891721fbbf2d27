#!/usr/bin/env python3
import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


def read_kit_pins(path):
    """Pin order of every .subckt in the kit file, joining '+' continuation lines."""
    pins = {}
    lines = open(path).read().splitlines()
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        index += 1
        if not fields or fields[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            fields += lines[index][1:].split()
            index += 1
        pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return pins


def port_bit_names(name, port, rows):
    """Upper-case SPICE names for each bit of a port, lsel[i][k] becoming LSELi_k."""
    width = len(port["bits"])
    offset = port.get("offset", 0)
    base = name.upper()
    if width == 1:
        return [base]
    indices = [offset + bit for bit in range(width)]
    if port.get("upto", 0):
        indices.reverse()
    if name in rows:
        inner = rows[name]
        return [f"{base}{index // inner}_{index % inner}" for index in indices]
    return [f"{base}{index}" for index in indices]


def spice_safe(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def node_name(name):
    """Yosys names such as _000_ become n_000_, so no node name reads as a number."""
    safe = spice_safe(name)
    return safe if safe[0].isalpha() else "n" + safe


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json_netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--row", action="append", default=[], metavar="PORT=WIDTH",
                        help="port packed as rows of WIDTH bits, named PORTrow_column")
    options = parser.parse_args()

    rows = {}
    for item in options.row:
        port, width = item.split("=")
        rows[port] = int(width)

    module = json.load(open(options.json_netlist))["modules"][options.top]
    kit_pins = read_kit_pins(options.kit_spice)

    # PORTS
    net_of_bit = {}
    inputs, outputs = [], []
    for name, port in module["ports"].items():
        names = port_bit_names(name, port, rows)
        for bit, net in zip(port["bits"], names):
            if bit in net_of_bit:
                sys.exit(f"port bits {net_of_bit[bit]} and {net} share a net")
            net_of_bit[bit] = net
        (inputs if port["direction"] == "input" else outputs).extend(names)

    # INTERNAL NETS
    taken = {net.lower() for net in net_of_bit.values()}
    for name, netname in sorted(module["netnames"].items()):
        if netname.get("hide_name", 0):
            continue
        for index, bit in enumerate(netname["bits"]):
            if isinstance(bit, str) or bit in net_of_bit:
                continue
            suffix = f"_{index + netname.get('offset', 0)}" if len(netname["bits"]) > 1 else ""
            net = node_name(name) + suffix
            if net.lower() not in taken:
                net_of_bit[bit] = net
                taken.add(net.lower())

    def net(bit):
        if isinstance(bit, str):
            return CONSTANTS[bit]
        return net_of_bit.setdefault(bit, f"n{bit}")

    # CELLS
    instances = []
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_pins:
            sys.exit(f"cell {kind} has no subcircuit in {options.kit_spice}")
        nodes = []
        for pin in kit_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                sys.exit(f"{name} ({kind}) leaves pin {pin} open")
        unknown = set(cell["connections"]) - set(kit_pins[kind])
        if unknown:
            sys.exit(f"{name} ({kind}) has pins {sorted(unknown)} unknown to the kit")
        instances.append(f"X{spice_safe(name)} {' '.join(nodes)} {kind}")

    header = ["VDD", "VSS"] + inputs + outputs
    with open(options.output, "w") as handle:
        handle.write(f"* {options.top}, gate level, sky130_fd_sc_hd cells by name\n")
        handle.write(f".subckt {options.top}\n")
        for start in range(0, len(header), 12):
            handle.write("+ " + " ".join(header[start:start + 12]) + "\n")
        handle.write("\n".join(instances) + "\n")
        handle.write(f".ends {options.top}\n")
    print(f"{options.output}: {len(instances)} cells, {len(header)} pins")


if __name__ == "__main__":
    main()
