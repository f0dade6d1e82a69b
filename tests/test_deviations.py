import re
from pathlib import Path

import pytest

from lifecap.deviations import (
    NetlistError,
    SCRAMBLED_DEVIATIONS_PCT,
    edit_units,
    find_units,
    mim_capacitance,
    spice_number,
    width_for_deviation,
)

CASES = Path(__file__).parent / "cases"
UNIT_LINE = re.compile(r"^xunit(\d+) .*\bw=(\S+) l=(\S+)", re.MULTILINE)


def test_deviations_span_and_order():
    values = SCRAMBLED_DEVIATIONS_PCT
    assert len(values) == 16 and len(set(values)) == 16
    assert min(values) == -0.5 and max(values) == 0.5
    assert any(value < 0 for value in values) and any(value > 0 for value in values)
    assert list(values) != sorted(values) and list(values) != sorted(values, reverse=True)


def test_nominal_unit_is_one_picofarad():
    assert mim_capacitance(22.21, 22.21) == pytest.approx(2e-15 * 22.36**2, rel=1e-12)
    assert width_for_deviation(0.0) == pytest.approx(22.21, abs=1e-6)


@pytest.mark.parametrize("deviation_pct", [-0.5, -0.05, 0.25, 0.5])
def test_width_gives_the_deviation(deviation_pct):
    nominal = mim_capacitance(22.21, 22.21)
    capacitance = mim_capacitance(width_for_deviation(deviation_pct), 22.21)
    assert capacitance / nominal - 1 == pytest.approx(deviation_pct / 100, rel=1e-6)


def test_edit_round_trips():
    text = (CASES / "array_units.spice").read_text()
    result = edit_units(text, SCRAMBLED_DEVIATIONS_PCT)
    array = result.split(".subckt lifecap_array", 1)[1]
    units = {int(index): (float(width), float(length)) for index, width, length in UNIT_LINE.findall(array)}
    assert sorted(units) == list(range(16))
    nominal = mim_capacitance(22.21, 22.21)
    for index, (width, length) in units.items():
        assert length == 22.21
        deviation = mim_capacitance(width, length) / nominal - 1
        assert deviation == pytest.approx(SCRAMBLED_DEVIATIONS_PCT[index] / 100, rel=1e-6)


def test_edit_keeps_everything_else():
    text = (CASES / "array_units.spice").read_text()
    result = edit_units(text, SCRAMBLED_DEVIATIONS_PCT)
    # the tile's own xunit0 and the feedback unit are outside the edit
    assert "xunit0 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5" in result
    assert "xfeedback sum out sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21" in result
    assert "xunit5 top5 bottom5 sky130_fd_pr__cap_mim_m3_1 w=22.165280 l=22.21 ; corner of the core" in result
    assert len(result.splitlines()) == len(text.splitlines())


def test_edit_fails_on_a_missing_unit():
    with pytest.raises(NetlistError, match="unit 9$"):
        edit_units((CASES / "array_missing_unit.spice").read_text(), SCRAMBLED_DEVIATIONS_PCT)


def test_edit_fails_on_a_unit_found_twice():
    with pytest.raises(NetlistError, match="xunit3 found twice"):
        edit_units((CASES / "array_unit_twice.spice").read_text(), SCRAMBLED_DEVIATIONS_PCT)


def test_edit_fails_without_the_array():
    text = (CASES / "array_units.spice").read_text().replace("lifecap_array", "other_array")
    with pytest.raises(NetlistError, match="lifecap_array"):
        edit_units(text, SCRAMBLED_DEVIATIONS_PCT)


def test_edit_needs_sixteen_deviations():
    with pytest.raises(NetlistError):
        edit_units((CASES / "array_units.spice").read_text(), SCRAMBLED_DEVIATIONS_PCT[:15])


# extracted netlist: flat, renumbered, coupling capacitors, one unit on a continuation line
EXTRACTED_INSTANCES = ["X321", "X133", "X382", "X186", "X356", "X381", "X336", "X274",
                       "X17", "X241", "X130", "X335", "X29", "X83", "X60", "X193"]
MIM_LINE = re.compile(r"^(X\d+) top(\d+) bottom\2 sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.MULTILINE)


def extracted_sizes(text):
    sizes = {}
    joined = text.replace("\n+ ", " ")
    for instance, index, parameters in MIM_LINE.findall(joined):
        values = dict(item.split("=") for item in parameters.split())
        sizes[int(index)] = (instance, spice_number(values["w"]), spice_number(values["l"]))
    return sizes


def test_spice_numbers():
    assert spice_number("2.221e+07u") == pytest.approx(22.21, rel=1e-12)
    assert spice_number("22.21") == 22.21
    assert spice_number("650000u") == pytest.approx(0.65, rel=1e-12)
    assert spice_number("3.7f") == pytest.approx(3.7e-15, rel=1e-12)
    assert spice_number("1meg") == 1e6
    with pytest.raises(NetlistError):
        spice_number("w22")


def test_units_found_by_their_nets():
    units = find_units((CASES / "array_extracted.spice").read_text())
    assert [unit.instance for unit in units] == EXTRACTED_INSTANCES
    assert [unit.index for unit in units] == list(range(16))
    assert all(unit.width_um == pytest.approx(22.21) and unit.length_um == pytest.approx(22.21) for unit in units)
    assert units[11].last_line == units[11].first_line + 1


def test_schematic_units_found_by_their_nets():
    units = find_units((CASES / "array_units.spice").read_text())
    assert [unit.instance for unit in units] == [f"xunit{index}" for index in range(16)]


def test_extracted_edit_round_trips():
    text = (CASES / "array_extracted.spice").read_text()
    result = edit_units(text, SCRAMBLED_DEVIATIONS_PCT)
    sizes = extracted_sizes(result)
    assert sorted(sizes) == list(range(16))
    nominal = mim_capacitance(22.21, 22.21)
    for index, (instance, width, length) in sizes.items():
        assert instance == EXTRACTED_INSTANCES[index]
        deviation = mim_capacitance(width, length) / nominal - 1
        assert deviation == pytest.approx(SCRAMBLED_DEVIATIONS_PCT[index] / 100, rel=1e-6)


def test_extracted_edit_keeps_everything_else():
    text = (CASES / "array_extracted.spice").read_text()
    result = edit_units(text, SCRAMBLED_DEVIATIONS_PCT)
    changed = [(old, new) for old, new in zip(text.splitlines(), result.splitlines()) if old != new]
    assert len(result.splitlines()) == len(text.splitlines())
    # fifteen unit lines and the continuation line of unit 11
    assert len(changed) == 16
    assert all("sky130_fd_pr__cap_mim_m3_1" in old or old.startswith("+") for old, _ in changed)
    for line in ("X189 sum out sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21",
                 "X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21",
                 "Cw286 bottom3 top3 3.74264e-15"):
        assert line in result.splitlines()
    assert "X336 top6 bottom6 sky130_fd_pr__cap_mim_m3_1 l=2.221e+07u w=22.321800" in result


@pytest.mark.parametrize(
    "case, words",
    [
        ("array_extracted_missing.spice", "unit 13$"),
        ("array_extracted_twice.spice", "unit 3 found twice: X186 on line 7 and X402 on line 19"),
        ("array_extracted_swapped.spice", "X274 on bottom7 top7"),
    ],
)
def test_extracted_netlist_refused(case, words):
    with pytest.raises(NetlistError, match=words):
        edit_units((CASES / case).read_text(), SCRAMBLED_DEVIATIONS_PCT)


def test_unit_on_another_units_nets_refused():
    text = (CASES / "array_extracted.spice").read_text().replace("X29 top12 bottom12", "X29 top12 bottom13")
    with pytest.raises(NetlistError, match="X29 on top12 bottom13"):
        find_units(text)
