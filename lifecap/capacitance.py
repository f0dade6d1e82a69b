import math
import re

UNITS = 16

_VALUE = re.compile(
    r"^\s*@c\.(?:\S*\.)?xunit(\d+)\.c1\[capacitance\]\s*=\s*(\S+)\s*$", re.IGNORECASE
)


class CapacitanceError(ValueError):
    pass


def parse_capacitances(text):
    """Each unit's capacitance in F from ngspice print lines, as a list by unit index."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        lowered = line.lower()
        if "xunit" not in lowered or "capacitance" not in lowered:
            continue
        match = _VALUE.match(line)
        if not match:
            raise CapacitanceError(f"line {number}: unreadable capacitance line: {line.strip()}")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise CapacitanceError(f"line {number}: not a number: {match.group(2)}") from None
        if index >= UNITS:
            raise CapacitanceError(f"line {number}: unit {index} out of range")
        if not math.isfinite(value) or value <= 0:
            raise CapacitanceError(f"line {number}: capacitance of unit {index} is {value}")
        if index in values:
            raise CapacitanceError(f"line {number}: unit {index} given twice")
        values[index] = value

    missing = [index for index in range(UNITS) if index not in values]
    if missing:
        raise CapacitanceError("no capacitance for units " + ", ".join(str(i) for i in missing))
    return [values[index] for index in range(UNITS)]


def read_capacitances(path):
    with open(path, encoding="utf-8") as handle:
        return parse_capacitances(handle.read())
