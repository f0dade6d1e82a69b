"""Devices of lifecap_array found by their nets, on the schematic and on the extracted netlist.

The extracted array is flat and its devices are renumbered, but the nets that the layout labels
(sum, out, top0 to top15, bottom0 to bottom15, middle, refline) keep their names, so every lookup
here goes by net.
"""

import re

UNITS = 16
ARRAY = "lifecap_array"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Each subcircuit as (ports, body lines), by name."""
    found = {}
    name = None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {fields[1]} opens inside {name}")
            name = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            if name in found:
                raise NetlistError(f"subcircuit {name} defined twice")
            found[name] = (ports, [])
        elif fields[0] == ".ends":
            if name is None:
                raise NetlistError(".ends outside a subcircuit")
            name = None
        elif name is not None:
            found[name][1].append(line)
    if name is not None:
        raise NetlistError(f"subcircuit {name} is not closed")
    return found


def _instance(line):
    """Name, nodes and subcircuit of an x line; parameters are dropped."""
    fields = [field for field in line.split() if "=" not in field]
    return fields[0], fields[1:-1], fields[-1]


def _walk(definitions, name, net_map, path, visit):
    ports, body = definitions[name]
    for line in body:
        if not line.startswith("x"):
            continue
        instance, nodes, model = _instance(line)
        mapped = [net_map.get(node, path + node) for node in nodes]
        if model in definitions:
            child_ports = definitions[model][0]
            if len(child_ports) != len(nodes):
                raise NetlistError(f"{path}{instance} has {len(nodes)} nodes for {len(child_ports)} ports of {model}")
            _walk(definitions, model, dict(zip(child_ports, mapped)), f"{path}{instance}.", visit)
        else:
            visit(f"{path}{instance}", mapped, model)


def _array(text):
    definitions = subcircuits(text)
    if ARRAY not in definitions:
        raise NetlistError(f"no subcircuit {ARRAY} in the netlist")
    ports = definitions[ARRAY][0]
    return definitions, {port: port for port in ports}


def unit_capacitors(text):
    """Instance path of each unit's MIM, the kit capacitor between top<n> and bottom<n>."""
    definitions, net_map = _array(text)
    found = {}

    def visit(path, nodes, model):
        if model != MIM or len(nodes) != 2:
            return
        top = re.fullmatch(r"top(\d+)", nodes[0])
        bottom = re.fullmatch(r"bottom(\d+)", nodes[1])
        if not top or not bottom or top.group(1) != bottom.group(1):
            return
        unit = int(top.group(1))
        if unit >= UNITS:
            raise NetlistError(f"unit {unit} out of range at {path}")
        if unit in found:
            raise NetlistError(f"unit {unit} found twice, at {found[unit]} and {path}")
        found[unit] = path

    _walk(definitions, ARRAY, net_map, "", visit)
    missing = [str(unit) for unit in range(UNITS) if unit not in found]
    if missing:
        raise NetlistError("no MIM between top and bottom for units " + ", ".join(missing))
    return [found[unit] for unit in range(UNITS)]


def diffusions_on(text, nets):
    """(path, model, 'd' or 's', polarity) of every MOS drain or source on one of the nets."""
    definitions, net_map = _array(text)
    nets = {net.lower() for net in nets}
    found = []

    def visit(path, nodes, model):
        kind = MOS.match(model)
        if not kind:
            return
        if len(nodes) != 4:
            raise NetlistError(f"{path} has {len(nodes)} nodes, a MOS has four")
        drain, _, source, _ = nodes
        if drain in nets:
            found.append((path, model, "d", kind.group(1)))
        if source in nets:
            found.append((path, model, "s", kind.group(1)))

    _walk(definitions, ARRAY, net_map, "", visit)
    if not found:
        raise NetlistError("no MOS diffusion on " + ", ".join(sorted(nets)))
    return found
