from pathlib import Path

import pytest

from lifecap import array_charge
from lifecap.array_charge import ChargeError, charge_errors, parse_output, worst

CASES = Path(__file__).parent / "cases"
STEP = 0.3


def record(capacitances, extra=None, feedback=1e-12, injection=-2e-15):
    """Half charges of a blank pair and sixteen unit pairs, each unit moving Cn STEP plus extra."""
    extra = extra or {}
    charges = [-STEP * feedback + injection, injection]
    for unit, capacitance in enumerate(capacitances):
        charges += [STEP * capacitance + extra.get(unit, 0.0) - STEP * feedback + injection, injection]
    return charges


def test_known_record():
    # unit 11 carries 0.2 fF more coupling onto the summing net than the others
    charges, capacitances = parse_output((CASES / "array_charge_known.txt").read_text())
    errors, units, blank = charge_errors(charges, capacitances, STEP)
    unit, error = worst(errors)
    assert unit == 11
    assert error == pytest.approx(100 * (1.0002 / 1.0000125 - 1), rel=1e-6)
    assert errors[0] == pytest.approx(100 * (1 / 1.0000125 - 1), rel=1e-6)
    assert blank == pytest.approx(-STEP * 1.0003e-12, rel=1e-9)
    assert units[3] == pytest.approx(STEP * 1e-12, rel=1e-9)


def test_charge_follows_capacitance():
    deviations = [0.3, -0.5, -0.05, 0.45, 0.05, -0.2, 0.5, -0.4, -0.1, 0.25, -0.45, 0.1, 0.2, -0.3, 0.4, -0.25]
    capacitances = [1e-12 * (1 + deviation / 100) for deviation in deviations]
    errors, _, _ = charge_errors(record(capacitances), capacitances, STEP)
    assert max(abs(error) for error in errors) < 1e-9


def test_halves_swapped_are_refused():
    charges = record([1e-12] * 16)
    swapped = [charges[index ^ 1] for index in range(len(charges))]
    with pytest.raises(ChargeError, match="unit 0 moved"):
        charge_errors(swapped, [1e-12] * 16, STEP)


def test_blank_pair_is_taken_out():
    capacitances = [1e-12] * 16
    errors, units, _ = charge_errors(record(capacitances, feedback=1.3e-12), capacitances, STEP)
    assert units[5] == pytest.approx(STEP * 1e-12, rel=1e-9)
    assert max(abs(error) for error in errors) < 1e-9


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_magnitude(order):
    errors = [0.001, -0.004, 0.003, 0.0][::order]
    unit, error = worst(errors)
    assert errors[unit] == -0.004
    assert error == 0.004


def test_missing_capacitance_is_refused():
    with pytest.raises(ChargeError, match="no capacitance for 7"):
        parse_output((CASES / "array_charge_missing.txt").read_text())


def test_garbled_charge_is_refused():
    with pytest.raises(ChargeError, match="line .*: not a number"):
        parse_output((CASES / "array_charge_garbled.txt").read_text())


def test_nan_and_duplicate_are_refused():
    text = (CASES / "array_charge_known.txt").read_text()
    with pytest.raises(ChargeError, match="is nan"):
        parse_output(text.replace("capacitance_3 = 1.000000000000e-12", "capacitance_3 = nan"))
    with pytest.raises(ChargeError, match="given twice"):
        parse_output(text + "\ncharge_4 = 1e-15\n")


def test_empty_output_is_refused():
    with pytest.raises(ChargeError, match="no charge for 0"):
        parse_output("")


def test_phases_keep_the_tick_order():
    intervals = array_charge.high_intervals()
    tick = array_charge.TICK
    start = array_charge.half_start(2)
    reset = [span for span in intervals["reset"] if start <= span[0] < start + 16 * tick][0]
    sample = [span for span in intervals["sample"] if start <= span[0] < start + 16 * tick][0]
    hold = [span for span in intervals["hold"] if start <= span[0] < start + 16 * tick][0]
    # the top plate is isolated a tick before the bottom plate is released, and hold follows
    assert reset[1] + tick == pytest.approx(sample[1])
    assert hold[0] == pytest.approx(sample[1])
    assert intervals["sel0"] == [(pytest.approx(start), pytest.approx(start + 32 * tick))]
    assert intervals["ref_vref1"][1][0] == pytest.approx(start + tick)
