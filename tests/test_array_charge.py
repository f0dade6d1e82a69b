from pathlib import Path

import pytest

from lifecap import array_charge
from lifecap.array_charge import (
    ChargeError,
    charge_errors,
    half_charges,
    parse_capacitances,
    parse_meter,
    worst,
)

CASES = Path(__file__).parent / "cases"
STEP = 0.3
DEVIATIONS = [0.3, -0.5, -0.05, 0.45, 0.05, -0.2, 0.5, -0.4, -0.1, 0.25, -0.45, 0.1, 0.2, -0.3, 0.4, -0.25]


def record(capacitances, extra=None, feedback=1e-12, injection=-2e-15):
    """Half charges of a blank pair and sixteen unit pairs, each unit moving Cn STEP plus extra."""
    extra = extra or {}
    charges = [-STEP * feedback + injection, injection]
    for unit, capacitance in enumerate(capacitances):
        charges += [STEP * capacitance + extra.get(unit, 0.0) - STEP * feedback + injection, injection]
    return charges


def test_known_record():
    # unit 11 carries 0.2 fF more coupling from the output line than the others
    capacitances = [1e-12] * 16
    charges = record(capacitances, extra={11: STEP * 0.2e-15}, feedback=1.0003e-12)
    errors, units, blank = charge_errors(charges, capacitances, STEP)
    unit, error = worst(errors)
    assert unit == 11
    assert error == pytest.approx(100 * (1.0002 / 1.0000125 - 1), rel=1e-6)
    assert errors[0] == pytest.approx(100 * (1 / 1.0000125 - 1), rel=1e-6)
    assert blank == pytest.approx(-STEP * 1.0003e-12, rel=1e-9)
    assert units[3] == pytest.approx(STEP * 1e-12, rel=1e-9)


def test_charge_follows_capacitance():
    capacitances = [1e-12 * (1 + deviation / 100) for deviation in DEVIATIONS]
    errors, _, _ = charge_errors(record(capacitances), capacitances, STEP)
    assert max(abs(error) for error in errors) < 1e-9


def test_charge_against_the_wrong_capacitances():
    capacitances = [1e-12 * (1 + deviation / 100) for deviation in DEVIATIONS]
    errors, _, _ = charge_errors(record(capacitances), [1e-12] * 16, STEP)
    assert worst(errors)[1] == pytest.approx(0.5, rel=0.01)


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


def test_meter_known_steps():
    rows = parse_meter((CASES / "array_charge_meter.txt").read_text())
    charges = half_charges(rows, [(0.5e-6, 1.5e-6), (2.0e-6, 3.5e-6), (1.5e-6, 2.0e-6)])
    capacitance = array_charge.METER_CAPACITANCE
    assert charges[0] == pytest.approx(capacitance * 0.03, rel=1e-9)
    assert charges[1] == pytest.approx(-capacitance * 0.003, rel=1e-9)
    assert charges[2] == pytest.approx(0.0, abs=1e-24)


def test_meter_outside_the_waveform_is_refused():
    rows = parse_meter((CASES / "array_charge_meter.txt").read_text())
    with pytest.raises(ChargeError, match="does not reach"):
        half_charges(rows, [(3.5e-6, 4.5e-6)])


def test_garbled_meter_is_refused():
    with pytest.raises(ChargeError, match="meter line 5: expected time, meter and sum"):
        parse_meter((CASES / "array_charge_meter_garbled.txt").read_text())
    with pytest.raises(ChargeError, match="no waveform"):
        parse_meter("")


def test_capacitances_read_back():
    capacitances = parse_capacitances((CASES / "array_charge_log.txt").read_text())
    assert len(capacitances) == 16
    assert capacitances[1] == 1.000214e-12 and capacitances[15] == 0.999731e-12


def test_missing_capacitance_is_refused():
    with pytest.raises(ChargeError, match="no capacitance for 7"):
        parse_capacitances((CASES / "array_charge_log_missing.txt").read_text())


def test_garbled_capacitance_is_refused():
    with pytest.raises(ChargeError, match="line .*: not a number"):
        parse_capacitances((CASES / "array_charge_log_garbled.txt").read_text())


def test_nan_and_duplicate_are_refused():
    text = (CASES / "array_charge_log.txt").read_text()
    with pytest.raises(ChargeError, match="capacitance 3 is nan"):
        parse_capacitances(text.replace("capacitance_3 = 1.000002000000e-12", "capacitance_3 = nan"))
    with pytest.raises(ChargeError, match="given twice"):
        parse_capacitances(text + "\ncapacitance_4 = 1e-12\n")


def test_phases_keep_the_tick_order():
    intervals = array_charge.high_intervals()
    tick = array_charge.TICK
    start = array_charge.half_start(2)

    def within(name):
        return [span for span in intervals[name] if start <= span[0] < start + 16 * tick][0]

    # the top plate is isolated a tick before the bottom plate is released, and hold follows
    assert within("reset")[1] + tick == pytest.approx(within("sample")[1])
    assert within("hold")[0] == pytest.approx(within("sample")[1])
    assert within("sample_wide")[1] == pytest.approx(within("hold")[0] + tick)
    assert intervals["sel0"] == [(pytest.approx(start), pytest.approx(start + 32 * tick))]
    assert intervals["ref_vref1"][1][0] == pytest.approx(start + tick)
