from pathlib import Path

import pytest

from lifecap.capacitance import CapacitanceError, parse_capacitances, read_capacitances

CASES = Path(__file__).parent / "cases"


def test_known_capacitances():
    values = read_capacitances(CASES / "caps_known.txt")
    assert len(values) == 16
    assert values[0] == pytest.approx(1.002939e-12, rel=1e-12)
    assert values[3] == pytest.approx(1.004439e-12, rel=1e-12)
    assert values[15] == pytest.approx(9.974394e-13, rel=1e-12)


def test_lines_in_any_order_and_hierarchy():
    text = "\n".join(
        f"@c.x{'a' if unit % 2 else 'b'}.xunit{unit}.c1[capacitance] = {1e-12 + unit * 1e-16:.6e}"
        for unit in reversed(range(16))
    )
    values = parse_capacitances(text)
    assert values[2] == pytest.approx(1.0002e-12, rel=1e-12)
    assert values[13] == pytest.approx(1.0013e-12, rel=1e-12)


def test_missing_unit_fails():
    with pytest.raises(CapacitanceError, match="units 9"):
        read_capacitances(CASES / "caps_missing_unit.txt")


def test_garbled_line_fails():
    with pytest.raises(CapacitanceError, match="not a number"):
        read_capacitances(CASES / "caps_garbled.txt")


@pytest.mark.parametrize(
    "line, words",
    [
        ("@c.xtop.xarray.xunit3.c1[capacitance] =", "unreadable"),
        ("@c.xtop.xarray.xunit3.c1[capacitance] = nan", "is nan"),
        ("@c.xtop.xarray.xunit3.c1[capacitance] = -1e-12", "is -1e-12"),
        ("@c.xtop.xarray.xunit16.c1[capacitance] = 1e-12", "out of range"),
        ("@c.xtop.xarray.xunit0.c1[capacitance] = 1e-12", "twice"),
    ],
)
def test_bad_line_fails(line, words):
    text = (CASES / "caps_known.txt").read_text().replace(
        "@c.xtop.xarray.xunit3.c1[capacitance] = 1.004439e-12", line
    )
    if "xunit0" in line:
        text = (CASES / "caps_known.txt").read_text() + line + "\n"
    with pytest.raises(CapacitanceError, match=words):
        parse_capacitances(text)


def test_empty_text_fails():
    with pytest.raises(CapacitanceError):
        parse_capacitances("")


EXTRACTED_INSTANCES = ["X321", "X133", "X382", "X186", "X356", "X381", "X336", "X274",
                       "X17", "X241", "X130", "X335", "X29", "X83", "X60", "X193"]


def test_extracted_instances_read_by_unit():
    values = read_capacitances(CASES / "caps_extracted.txt", EXTRACTED_INSTANCES)
    assert values[0] == pytest.approx(1.002939e-12, rel=1e-12)
    assert values[3] == pytest.approx(1.004439e-12, rel=1e-12)
    assert values[6] == pytest.approx(1.004939e-12, rel=1e-12)
    assert values[15] == pytest.approx(9.974394e-13, rel=1e-12)


def test_extracted_print_read_with_schematic_names_fails():
    with pytest.raises(CapacitanceError, match="no capacitance for units 0, 1, 2"):
        read_capacitances(CASES / "caps_extracted.txt")


def test_schematic_print_read_with_extracted_names_fails():
    with pytest.raises(CapacitanceError, match="no capacitance"):
        read_capacitances(CASES / "caps_known.txt", EXTRACTED_INSTANCES)


def test_instance_given_for_two_units_fails():
    instances = EXTRACTED_INSTANCES[:15] + ["x321"]
    with pytest.raises(CapacitanceError, match="units 0 and 15"):
        read_capacitances(CASES / "caps_extracted.txt", instances)
