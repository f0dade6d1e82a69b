import re
from dataclasses import dataclass

NOMINAL_SIZE_UM = 22.21
MIM_DW_UM = 0.15
MIM_AREA_CAP_F_PER_UM2 = 2e-15
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
ARRAY = "lifecap_array"
UNITS = 16

# unit order is scrambled so that a slipped or reversed read cannot look right
SCRAMBLED_DEVIATIONS_PCT = (
    +0.30, -0.50, -0.05, +0.45, +0.05, -0.20, +0.50, -0.40,
    -0.10, +0.25, -0.45, +0.10, +0.20, -0.30, +0.40, -0.25,
)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    index: int
    instance: str
    first_line: int
    last_line: int
    width_um: float
    length_um: float


def mim_capacitance(width_um, length_um=NOMINAL_SIZE_UM):
    return MIM_AREA_CAP_F_PER_UM2 * (width_um + MIM_DW_UM) * (length_um + MIM_DW_UM)


def width_for_deviation(deviation_pct, length_um=NOMINAL_SIZE_UM):
    """Width that moves the unit's capacitance by deviation_pct against the nominal square unit."""
    nominal = mim_capacitance(NOMINAL_SIZE_UM, NOMINAL_SIZE_UM)
    target = nominal * (1 + deviation_pct / 100)
    width = target / (MIM_AREA_CAP_F_PER_UM2 * (length_um + MIM_DW_UM)) - MIM_DW_UM
    return round(width, 6)


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * _SCALE.get(suffix, 1.0)


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_TOP = re.compile(r"^top(\d+)$", re.IGNORECASE)
_BOTTOM = re.compile(r"^bottom(\d+)$", re.IGNORECASE)
_WIDTH = re.compile(r"(^|\s)(w\s*=\s*)([^\s;$]+)", re.IGNORECASE)


def _code(line):
    """A netlist line without its inline comment."""
    return re.split(r"\s[;$]", " " + line, maxsplit=1)[0].strip()


def _statements(lines, start, stop):
    """(first, last, text) of each statement between two line numbers, with + lines joined."""
    statements = []
    for number in range(start, stop):
        code = _code(lines[number])
        if not code or code.startswith("*"):
            continue
        if code.startswith("+") and statements:
            first, _, text = statements[-1]
            statements[-1] = (first, number, text + " " + code[1:].strip())
        else:
            statements.append((number, number, code))
    return statements


def _array_span(lines):
    start = None
    for number, line in enumerate(lines):
        subckt = _SUBCKT.match(line)
        if subckt and subckt.group(1).lower() == ARRAY:
            if start is not None:
                raise NetlistError(f"two .subckt {ARRAY}, lines {start} and {number + 1}")
            start = number + 1
        elif start is not None and _ENDS.match(line) and number >= start:
            return start, number
    if start is None:
        raise NetlistError(f"no .subckt {ARRAY} in the netlist")
    raise NetlistError(f".subckt {ARRAY} has no .ends")


def _parameters(tokens):
    values = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            values[key.strip().lower()] = value.strip()
    return values


def find_units(netlist_text):
    """Each unit's MIM inside lifecap_array, found by its nets: the kit MIM from top<n> to bottom<n>.

    Works on the schematic and on a flat extraction, where instances are renumbered. A unit that is
    missing, found twice, or wired to another unit's nets or with its plates swapped is refused.
    """
    lines = netlist_text.splitlines()
    start, stop = _array_span(lines)
    units = {}
    names = {}

    for first, last, text in _statements(lines, start, stop):
        # "w = 22" style spacing around = is joined before splitting
        tokens = re.sub(r"\s*=\s*", "=", text).split()
        name = tokens[0]
        if name.lower() in names:
            raise NetlistError(f"instance {name} found twice, lines {names[name.lower()] + 1} and {first + 1}")
        names[name.lower()] = first
        if not name.lower().startswith("x"):
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2 or positional[-1].lower() != MIM_MODEL:
            continue
        nodes = positional[:-1]
        tops = [_TOP.match(node) for node in nodes]
        bottoms = [_BOTTOM.match(node) for node in nodes]
        if not any(tops) and not any(bottoms):
            continue
        if len(nodes) != 2 or not tops[0] or not bottoms[1] or tops[0].group(1) != bottoms[1].group(1):
            raise NetlistError(f"line {first + 1}: MIM {name} on {' '.join(nodes)} is no unit's top<n> bottom<n>")
        index = int(tops[0].group(1))
        if index >= UNITS:
            raise NetlistError(f"line {first + 1}: unit {index} out of range")
        if index in units:
            raise NetlistError(
                f"unit {index} found twice: {units[index].instance} on line {units[index].first_line + 1} "
                f"and {name} on line {first + 1}, both from top{index} to bottom{index}")
        parameters = _parameters(tokens[1:])
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"line {first + 1}: unit {index} ({name}) without w and l")
        units[index] = Unit(index, name, first, last, spice_number(parameters["w"]), spice_number(parameters["l"]))

    missing = [index for index in range(UNITS) if index not in units]
    if missing:
        raise NetlistError(
            f"units missing from {ARRAY} (no {MIM_MODEL} from top<n> to bottom<n>): "
            + ", ".join(f"unit {index}" for index in missing))
    return [units[index] for index in range(UNITS)]


def edit_units(netlist_text, deviations_pct):
    """Rewrite the width of each unit's MIM inside lifecap_array, one deviation a unit."""
    if len(deviations_pct) != UNITS:
        raise NetlistError(f"{len(deviations_pct)} deviations given for {UNITS} units")
    units = find_units(netlist_text)

    lines = netlist_text.splitlines(keepends=True)
    for unit in units:
        width = width_for_deviation(deviations_pct[unit.index], unit.length_um)
        for number in range(unit.first_line, unit.last_line + 1):
            code = re.split(r"\s[;$]", lines[number], maxsplit=1)[0]
            match = _WIDTH.search(code)
            if match:
                start, end = match.span(3)
                lines[number] = lines[number][:start] + f"{width:.6f}" + lines[number][end:]
                break
    return "".join(lines)


def find_feedback(netlist_text):
    """Instance name of the feedback unit inside lifecap_array: the one kit MIM from sum to out."""
    lines = netlist_text.splitlines()
    start, stop = _array_span(lines)
    found = []
    for first, _, text in _statements(lines, start, stop):
        tokens = re.sub(r"\s*=\s*", "=", text).split()
        positional = [token for token in tokens[1:] if "=" not in token]
        if not tokens[0].lower().startswith("x") or len(positional) < 2 or positional[-1].lower() != MIM_MODEL:
            continue
        nodes = [node.lower() for node in positional[:-1]]
        if "sum" in nodes or "out" in nodes:
            if nodes != ["sum", "out"]:
                raise NetlistError(f"line {first + 1}: MIM {tokens[0]} on {' '.join(nodes)} touches sum or out "
                                   "but is not the feedback unit from sum to out")
            found.append((first, tokens[0]))
    if len(found) != 1:
        where = ", ".join(f"{name} on line {first + 1}" for first, name in found) or "none"
        raise NetlistError(f"expected one feedback MIM from sum to out in {ARRAY}, found {where}")
    return found[0][1]
