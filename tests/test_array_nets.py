from pathlib import Path

import pytest

from lifecap.array_nets import NetlistError, diffusions_on, unit_capacitors

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


def test_units_of_the_schematic():
    units = unit_capacitors((CELLS / "lifecap_array.spice").read_text())
    assert units == [f"xunit{unit}" for unit in range(16)]


def test_units_found_by_net_not_by_name():
    # the tile's own xunit0 sits between top and bottom, not top0 and bottom0, so it is no unit
    units = unit_capacitors((CASES / "array_units.spice").read_text())
    assert units[5] == "xunit5" and len(units) == 16


def test_units_of_a_flat_renumbered_netlist():
    units = unit_capacitors((CASES / "array_flat_units.spice").read_text())
    assert units[0] == "x7" and units[15] == "x3"


def test_missing_unit_is_refused():
    with pytest.raises(NetlistError, match="units 9"):
        unit_capacitors((CASES / "array_missing_unit.spice").read_text())


def test_unit_twice_is_refused():
    with pytest.raises(NetlistError, match="unit 15 found twice"):
        unit_capacitors((CASES / "array_flat_unit_twice.spice").read_text())


def test_island_junctions_of_the_schematic():
    found = diffusions_on((CELLS / "lifecap_array.spice").read_text(), ["sum", "top0"])
    assert ("xtile0.xhold_n", "sky130_fd_pr__nfet_01v8_lvt", "d", "n") in found
    assert ("xtile0.xhold_n", "sky130_fd_pr__nfet_01v8_lvt", "s", "n") in found
    assert ("xtile0.xtop_p", "sky130_fd_pr__pfet_01v8_lvt", "d", "p") in found
    assert ("xtile7.xhold_p", "sky130_fd_pr__pfet_01v8_lvt", "s", "p") in found
    assert ("xreset_sum_n", "sky130_fd_pr__nfet_01v8_lvt", "d", "n") in found
    # 16 hold gates on sum, the reset on sum, unit 0's hold and top gates on top0
    assert len(found) == 2 * 16 + 2 + 2 * 2
    assert not any(path.startswith("xtile1.xtop") for path, _, _, _ in found)


def test_island_junctions_of_a_flat_netlist():
    found = diffusions_on((CASES / "array_flat_units.spice").read_text(), ["sum", "top0"])
    # x20 is unit 0's hold gate, with both sides on the island
    assert sorted(found) == [("x20", "sky130_fd_pr__nfet_01v8_lvt", "d", "n"),
                             ("x20", "sky130_fd_pr__nfet_01v8_lvt", "s", "n"),
                             ("x21", "sky130_fd_pr__pfet_01v8_lvt", "d", "p")]


def test_no_array_is_refused():
    with pytest.raises(NetlistError, match="no subcircuit lifecap_array"):
        unit_capacitors(".subckt other a b\n.ends\n")
