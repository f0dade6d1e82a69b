import math
import re

UNITS = 16
SCHEMATIC_INSTANCES = tuple(f"xunit{unit}" for unit in range(UNITS))

_VALUE = re.compile(r"^\s*@c\.(?:\S*\.)?([^.\s]+)\.c1\[capacitance\]\s*=\s*(\S+)\s*$", re.IGNORECASE)


class CapacitanceError(ValueError):
    pass


def probe(instance, path="xtop.xarray"):
    """ngspice vector of a unit's capacitance, for the kit MIM subcircuit instance given."""
    return f"@c.{path}.{instance.lower()}.c1[capacitance]"


def parse_capacitances(text, instances=SCHEMATIC_INSTANCES):
    """Each unit's capacitance in F from ngspice print lines, as a list by unit index.

    instances names each unit's MIM instance, in unit order, so that an extracted netlist with
    renumbered devices is read as well as the schematic. Lines of other instances are skipped.
    """
    if len(instances) != UNITS:
        raise CapacitanceError(f"{len(instances)} unit instances given, expected {UNITS}")
    unit_of = {}
    for unit, instance in enumerate(instances):
        if instance.lower() in unit_of:
            raise CapacitanceError(f"instance {instance} given for units {unit_of[instance.lower()]} and {unit}")
        unit_of[instance.lower()] = unit

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if "[capacitance]" not in line.lower():
            continue
        match = _VALUE.match(line)
        if not match:
            raise CapacitanceError(f"line {number}: unreadable capacitance line: {line.strip()}")
        instance = match.group(1).lower()
        if instance not in unit_of:
            schematic_unit = re.fullmatch(r"xunit(\d+)", instance)
            if schematic_unit and int(schematic_unit.group(1)) >= UNITS:
                raise CapacitanceError(f"line {number}: unit {schematic_unit.group(1)} out of range")
            continue
        index = unit_of[instance]
        try:
            value = float(match.group(2))
        except ValueError:
            raise CapacitanceError(f"line {number}: not a number: {match.group(2)}") from None
        if not math.isfinite(value) or value <= 0:
            raise CapacitanceError(f"line {number}: capacitance of unit {index} is {value}")
        if index in values:
            raise CapacitanceError(f"line {number}: unit {index} given twice")
        values[index] = value

    missing = [index for index in range(UNITS) if index not in values]
    if missing:
        raise CapacitanceError("no capacitance for units " + ", ".join(str(i) for i in missing))
    return [values[index] for index in range(UNITS)]


def read_capacitances(path, instances=SCHEMATIC_INSTANCES):
    with open(path, encoding="utf-8") as handle:
        return parse_capacitances(handle.read(), instances)
