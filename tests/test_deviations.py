import re
from pathlib import Path

import pytest

from lifecap.deviations import (
    NetlistError,
    SCRAMBLED_DEVIATIONS_PCT,
    edit_units,
    mim_capacitance,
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
    with pytest.raises(NetlistError, match="xunit9"):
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
