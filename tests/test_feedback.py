from pathlib import Path

import pytest

from lifecap.deviations import NetlistError, find_feedback

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name, instance", [("array_units.spice", "xfeedback"), ("array_extracted.spice", "X189"),
                                            ("array_flat_units.spice", "X5")])
def test_feedback_found_by_its_nets(name, instance):
    assert find_feedback((CASES / name).read_text()) == instance


@pytest.mark.parametrize("name", ["array_feedback_twice.spice", "array_feedback_reversed.spice",
                                  "array_feedback_missing.spice"])
def test_feedback_refused(name):
    with pytest.raises(NetlistError):
        find_feedback((CASES / name).read_text())


def test_feedback_outside_the_array_is_not_taken():
    text = "xother sum out sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n" + (CASES / "array_units.spice").read_text()
    assert find_feedback(text) == "xfeedback"
