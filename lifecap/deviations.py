import re

NOMINAL_SIZE_UM = 22.21
MIM_DW_UM = 0.15
MIM_AREA_CAP_F_PER_UM2 = 2e-15
UNITS = 16

# unit order is scrambled so that a slipped or reversed read cannot look right
SCRAMBLED_DEVIATIONS_PCT = (
    +0.30, -0.50, -0.05, +0.45, +0.05, -0.20, +0.50, -0.40,
    -0.10, +0.25, -0.45, +0.10, +0.20, -0.30, +0.40, -0.25,
)


class NetlistError(ValueError):
    pass


def mim_capacitance(width_um, length_um=NOMINAL_SIZE_UM):
    return MIM_AREA_CAP_F_PER_UM2 * (width_um + MIM_DW_UM) * (length_um + MIM_DW_UM)


def width_for_deviation(deviation_pct, length_um=NOMINAL_SIZE_UM):
    """Width that moves the unit's capacitance by deviation_pct against the nominal square unit."""
    nominal = mim_capacitance(NOMINAL_SIZE_UM, NOMINAL_SIZE_UM)
    target = nominal * (1 + deviation_pct / 100)
    width = target / (MIM_AREA_CAP_F_PER_UM2 * (length_um + MIM_DW_UM)) - MIM_DW_UM
    return round(width, 6)


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_UNIT = re.compile(r"^(\s*xunit(\d+)\s.*?\bw\s*=\s*)([^\s;]+)(.*)$", re.IGNORECASE | re.DOTALL)


def edit_units(netlist_text, deviations_pct):
    """Rewrite w= of xunit0 to xunit15 inside .subckt lifecap_array, one deviation a unit."""
    if len(deviations_pct) != UNITS:
        raise NetlistError(f"{len(deviations_pct)} deviations given for {UNITS} units")

    lines = netlist_text.splitlines(keepends=True)
    found = {}
    inside = False
    seen_array = False

    for number, line in enumerate(lines):
        subckt = _SUBCKT.match(line)
        if subckt:
            inside = subckt.group(1).lower() == "lifecap_array"
            seen_array = seen_array or inside
            continue
        if _ENDS.match(line):
            inside = False
            continue
        if not inside:
            continue

        unit = _UNIT.match(line)
        if not unit:
            if re.match(r"^\s*xunit\d+\s", line, re.IGNORECASE):
                raise NetlistError(f"line {number + 1}: unit without a width: {line.strip()}")
            continue
        index = int(unit.group(2))
        if index >= UNITS:
            raise NetlistError(f"line {number + 1}: unit {index} out of range")
        if index in found:
            raise NetlistError(f"xunit{index} found twice, lines {found[index] + 1} and {number + 1}")
        found[index] = number
        width = width_for_deviation(deviations_pct[index])
        lines[number] = f"{unit.group(1)}{width:.6f}{unit.group(4)}"

    if not seen_array:
        raise NetlistError("no .subckt lifecap_array in the netlist")
    missing = [index for index in range(UNITS) if index not in found]
    if missing:
        raise NetlistError("units missing from lifecap_array: " + ", ".join(f"xunit{i}" for i in missing))
    return "".join(lines)
