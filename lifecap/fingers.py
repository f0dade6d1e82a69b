"""Joins the fingers of each drawn transistor in an extracted netlist into one kit device with nf.

Magic writes every finger as a device of its own, so the drawn OTA, buffer and bias block carry
about five times the transistors of their schematics, each a BSIM4 instance with its inner nodes.
Fingers are joined when they share model, width, length, gate, bulk and the pair of source and
drain nets; the joined device carries their summed width, their count as nf, and their junction
areas and perimeters summed net by net. Capacitors and every other line pass unchanged.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")


class FingerError(ValueError):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(text, line):
    values = {}
    for word in text.split():
        if "=" not in word:
            raise FingerError(f"unreadable parameter {word!r} in: {line}")
        name, value = word.split("=", 1)
        values[name.lower()] = value
    for name in ("w", "l"):
        if name not in values:
            raise FingerError(f"no {name} in: {line}")
    if "nf" in values or "m" in values:
        raise FingerError(f"a device already multiplied: {line}")
    return values


def join(text):
    """The netlist with each group of parallel fingers as one device; returns it and the counts."""
    groups = OrderedDict()
    order = []
    for line in logical_lines(text):
        match = MOS.match(line)
        if not match:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line)
        key = (model.lower(), values["w"], values["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "area": {}, "perimeter": {}}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + float(values.get(area, 0))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + float(values.get(perimeter, 0))

    joined = []
    for item in order:
        if isinstance(item, str):
            joined.append(item)
            continue
        model, width, length, gate, bulk, _ = item
        group = groups[item]
        drain, source = group["drain"], group["source"]
        fingers = group["fingers"]
        if drain == source:
            # a shorted device: both of its sides are one net, counted once
            area_d, perimeter_d = group["area"][drain], group["perimeter"][drain]
            area_s = perimeter_s = 0.0
        else:
            area_d, perimeter_d = group["area"][drain], group["perimeter"][drain]
            area_s, perimeter_s = group["area"][source], group["perimeter"][source]
        joined.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} ad={area_d:.6g} pd={perimeter_d:.6g} "
                      f"as={area_s:.6g} ps={perimeter_s:.6g} w={float(width) * fingers:.6g} l={length} nf={fingers}")
    devices = sum(group["fingers"] for group in groups.values())
    return "\n".join(joined) + "\n", devices, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text, fingers, devices = join(arguments.extracted.read_text())
    except (OSError, FingerError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}: {fingers} fingers joined into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
