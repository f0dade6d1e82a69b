import pytest

from lifecap import model

TRUTH = [1e-12 * (1 + 0.001 * (unit - 7.5)) for unit in range(16)]


def test_compare_known_answer():
    vn = [0.3 * value / 1e-12 for value in TRUTH]
    modelled = list(vn)
    modelled[3] += 30e-6
    result = model.compare({"truth": TRUTH, "vn": vn}, modelled)
    assert result["worst_unit"] == 3
    # 30 uV on one unit of sixteen at 0.3 V: (15/16) of 0.01 %
    assert result["model_error_pct"] == pytest.approx(0.01 * 15 / 16, rel=2e-3)
    assert result["vn_unit"] == 3
    assert result["vn_error_uv"] == pytest.approx(30, rel=1e-6)


def test_compare_sees_a_term_common_to_every_unit():
    # a gain error common to the units cancels in the ratios but not in Vn
    vn = [0.3 * value / 1e-12 for value in TRUTH]
    modelled = [value * (1 + 5e-4) for value in vn]
    result = model.compare({"truth": TRUTH, "vn": vn}, modelled)
    assert result["model_error_pct"] < 1e-9
    assert result["vn_error_uv"] == pytest.approx(max(vn) * 5e-4 * 1e6, rel=1e-6)


@pytest.mark.parametrize("unit", [0, 15])
def test_vn_difference_finds_the_worst_in_either_order(unit):
    vn = [0.3 * value / 1e-12 for value in TRUTH]
    modelled = list(vn)
    modelled[unit] -= 20e-6
    modelled[15 - unit] += 10e-6
    result = model.compare({"truth": TRUTH, "vn": vn}, modelled)
    assert result["vn_unit"] == unit
    assert result["vn_error_uv"] == pytest.approx(20, rel=1e-6)


def test_vn_difference_refuses_a_short_scan():
    vn = [0.3 * value / 1e-12 for value in TRUTH]
    with pytest.raises(model.ModelError):
        model.compare({"truth": TRUTH, "vn": vn}, vn[:15])


@pytest.mark.parametrize("unit", [0, 15])
def test_compare_finds_the_worst_in_either_order(unit):
    vn = [0.3 * value / 1e-12 for value in TRUTH]
    modelled = list(vn)
    modelled[unit] -= 20e-6
    modelled[15 - unit] += 10e-6
    assert model.compare({"truth": TRUTH, "vn": vn}, modelled)["worst_unit"] == unit


def test_feedback_capacitance_read_once():
    text = "@c.xtop.xarray.x201.c1[capacitance] = 1.000120e-12\n"
    assert model.feedback_capacitance(text, "X201") == pytest.approx(1.00012e-12)
    with pytest.raises(model.ModelError):
        model.feedback_capacitance(text + text, "X201")
    with pytest.raises(model.ModelError):
        model.feedback_capacitance("", "X201")
