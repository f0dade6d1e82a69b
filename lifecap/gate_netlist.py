"""Writes a gate-level Verilog netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

The cells' pin order comes from the .subckt lines of the kit's SPICE library, and their bodies
are left to the simulator's kit view. Bus bits of ports become plain names (sel[3] is sel3).
"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
GROUND_PINS = ("VGND", "VNB")
POWER_PINS = ("VPWR", "VPB")
IDENTIFIER = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"


class NetlistError(RuntimeError):
    pass


def kit_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_pin_orders(text):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    orders = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            orders[words[1]] = words[2:]
    return orders


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_module(text):
    """Name, ports, bus ranges and cell instances of the one module in a gate-level netlist."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, header, body = modules[0]
    ports = [port.strip() for port in header.split(",") if port.strip()]

    ranges = {}
    directions = {}
    statements = [statement.strip() for statement in body.split(";") if statement.strip()]
    instances = []
    for statement in statements:
        words = statement.split()
        keyword = words[0]
        if keyword in ("input", "output", "inout", "wire"):
            match = re.fullmatch(r"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(" + IDENTIFIER + r")",
                                 statement)
            if not match:
                raise NetlistError(f"unread declaration {statement!r}")
            net = match.group(4)
            if match.group(2) is not None:
                high, low = int(match.group(2)), int(match.group(3))
                ranges[net] = range(min(high, low), max(high, low) + 1)
            if keyword != "wire":
                directions[net] = keyword
            continue
        if keyword == "assign":
            raise NetlistError(f"assign statement {statement!r}; the netlist must be cell instances only")
        match = re.fullmatch(r"(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)", statement, re.S)
        if not match:
            raise NetlistError(f"unread statement {statement!r}")
        cell, instance, connection_text = match.groups()
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connection_text):
            if pin in connections:
                raise NetlistError(f"pin {pin} of {instance} connected twice")
            connections[pin] = net.strip()
        if re.sub(r"\.(\w+)\s*\(([^()]*)\)|,|\s", "", connection_text):
            raise NetlistError(f"unread connections of {instance}: {connection_text.strip()!r}")
        instances.append((cell, instance, connections))

    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return name, ports, ranges, instances


def port_pins(ports, ranges):
    """SPICE pin names of the module's ports, a bus bit by bit from bit 0."""
    pins = {}
    for port in ports:
        if port in ranges:
            for bit in ranges[port]:
                pins[f"{port}[{bit}]"] = f"{port}{bit}"
        else:
            pins[port] = port
    return pins


def node_name(net, pins, ranges):
    if net in pins:
        return pins[net]
    match = re.fullmatch(r"(" + IDENTIFIER + r")\s*\[(\d+)\]", net)
    if match:
        base, bit = match.group(1), int(match.group(2))
        if base not in ranges or bit not in ranges[base]:
            raise NetlistError(f"bit {net} is outside its declaration")
        return re.sub(r"\W", "_", base.lstrip("\\")) + f"_{bit}"
    if re.fullmatch(IDENTIFIER, net):
        if net in ranges:
            raise NetlistError(f"whole bus {net} on a single-bit pin")
        return re.sub(r"\W", "_", net.lstrip("\\"))
    raise NetlistError(f"unread net {net!r}; constants and concatenations must be mapped to cells")


def spice_subcircuit(verilog_text, pin_orders, pins_in_order, power="vccd", ground="vss", source="netlist"):
    """The subcircuit's text; pins_in_order lists the module's SPICE pins in the wanted order."""
    name, ports, ranges, instances = parse_module(verilog_text)
    pins = port_pins(ports, ranges)
    wanted = [pin.lower() for pin in pins_in_order]
    have = sorted(pin.lower() for pin in pins.values())
    if sorted(wanted) != have or len(set(wanted)) != len(wanted):
        raise NetlistError(f"pins {' '.join(pins_in_order)} do not match the module's {' '.join(sorted(pins.values()))}")
    if not instances:
        raise NetlistError("the module holds no cell instances")

    owners = {}

    def node(net):
        spice = node_name(net, pins, ranges)
        key = spice.lower()
        if key in (power, ground):
            raise NetlistError(f"net {net} would short to the supply {key}")
        if owners.setdefault(key, net) != net:
            raise NetlistError(f"nets {owners[key]} and {net} both map to node {spice}")
        return spice

    for net in pins:
        node(net)

    def instance_name(instance):
        return "x" + re.sub(r"\W", "_", instance.lstrip("\\"))

    lines = []
    names = set()
    for cell, instance, connections in instances:
        spice_instance = instance_name(instance)
        if spice_instance.lower() in names:
            raise NetlistError(f"two instances map to {spice_instance}")
        names.add(spice_instance.lower())
        if not cell.startswith(KIT_PREFIX):
            raise NetlistError(f"{instance} is a {cell}, not a {KIT_PREFIX} cell")
        if cell not in pin_orders:
            raise NetlistError(f"{cell} is not in the kit's SPICE library")
        nodes = []
        for pin in pin_orders[cell]:
            if pin in GROUND_PINS:
                nodes.append(ground)
            elif pin in POWER_PINS:
                nodes.append(power)
            elif pin not in connections:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not in the netlist")
            elif connections[pin] == "":
                nodes.append(node(f"open{spice_instance}_{pin.lower()}"))
            else:
                nodes.append(node(connections[pin]))
        unknown = sorted(set(connections) - set(pin_orders[cell]))
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has no pin {', '.join(unknown)}")
        lines.append(f"{spice_instance} {' '.join(nodes)} {cell}")

    header = [
        f"* generated by lifecap/gate_netlist.py from {source}; do not edit",
        f".subckt {name} {power} {ground} {' '.join(pins_in_order)}",
    ]
    return "\n".join(header + lines + [f".ends {name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--pins", nargs="+", required=True, help="the module's pins in subcircuit order")
    parser.add_argument("--power", default="vccd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)
    library = kit_library()
    try:
        if not library.is_file():
            raise NetlistError(f"{library} is missing")
        if not args.verilog.is_file():
            raise NetlistError(f"{args.verilog} is missing")
        text = spice_subcircuit(args.verilog.read_text(), read_pin_orders(library.read_text()), args.pins,
                                args.power, args.ground, source=str(args.verilog))
    except NetlistError as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1
    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
