import math
from pathlib import Path

import pytest

from lifecap.deviations import SCRAMBLED_DEVIATIONS_PCT
from lifecap.record import (
    RecordError,
    ratio_deviation,
    read_record,
    truth_deviation,
    unit_vn,
    worst_unit,
)

CASES = Path(__file__).parent / "cases"


def measured_pct(name, scan=0):
    return [value * 100 for value in ratio_deviation(unit_vn(read_record(CASES / name))[scan])]


# known answers
def test_known_record_gives_the_set_deviations():
    # the set deviations sum to zero, so each unit's dCn/<C> is its own deviation
    measured = measured_pct("record_known.csv")
    for unit, expected in enumerate(SCRAMBLED_DEVIATIONS_PCT):
        assert measured[unit] == pytest.approx(expected, abs=1e-5)


def test_known_record_vn_is_the_gain_times_the_step():
    vn = unit_vn(read_record(CASES / "record_known.csv"))
    assert len(vn) == 1 and len(vn[0]) == 16
    # unit 6 is set 0.5 % high; the record carries a gain of 0.9987 and a nominal unit on 1 pF
    nominal_pf = 2e-3 * (22.21 + 0.15) ** 2
    assert vn[0][6] == pytest.approx(0.3 * 0.9987 * nominal_pf * 1.005, rel=1e-6)


def test_two_scans_are_read_apart():
    assert measured_pct("record_two_scans.csv", 0) == pytest.approx(list(SCRAMBLED_DEVIATIONS_PCT), abs=1e-5)
    assert measured_pct("record_two_scans.csv", 1) == pytest.approx(list(SCRAMBLED_DEVIATIONS_PCT[::-1]), abs=1e-5)


def test_truth_deviation():
    capacitances = [1e-12 * (1 + value / 100) for value in SCRAMBLED_DEVIATIONS_PCT]
    truth = [value * 100 for value in truth_deviation(capacitances)]
    assert truth == pytest.approx(list(SCRAMBLED_DEVIATIONS_PCT), abs=1e-9)


def test_ratio_deviation_of_an_offset_list():
    vn = [0.3] * 15 + [0.3 + 0.016 * 0.3]
    result = ratio_deviation(vn)
    mean = 0.3 * (1 + 0.001)
    assert result[15] == pytest.approx((0.3 * 1.016 - mean) / mean, rel=1e-12)
    assert result[0] == pytest.approx((0.3 - mean) / mean, rel=1e-12)


# worst unit
def test_worst_unit_first():
    truth = [0.0] * 16
    measured = [0.0003, -0.0001, 0.00005] + [0.00002] * 13
    index, error = worst_unit(measured, truth)
    assert index == 0
    assert error == pytest.approx(0.03)


def test_worst_unit_last():
    truth = [0.001 * unit for unit in range(16)]
    measured = [value + 0.00001 * (unit % 3) for unit, value in enumerate(truth)]
    measured[15] = truth[15] - 0.0004
    index, error = worst_unit(measured, truth)
    assert index == 15
    assert error == pytest.approx(0.04)


def test_worst_unit_counts_negative_errors():
    truth = [0.0] * 16
    measured = [0.0001] * 16
    measured[7] = -0.0002
    assert worst_unit(measured, truth) == (7, pytest.approx(0.02))


def test_worst_unit_length_mismatch():
    with pytest.raises(ValueError):
        worst_unit([0.0] * 16, [0.0] * 15)


# refused records
@pytest.mark.parametrize(
    "name, words",
    [
        ("record_truncated.csv", "truncated"),
        ("record_garbled.csv", "not a number"),
        ("record_slipped.csv", "Vn ="),
        ("record_swapped_sign.csv", "Vn ="),
        ("record_frame_misplaced.csv", "frame"),
    ],
)
def test_bad_record_is_refused(name, words):
    with pytest.raises(RecordError, match=words):
        read_record(CASES / name)


def test_slipped_record_reads_about_minus_the_step():
    # read without the check, the slipped pairs give about -0.3 V, so the window refuses them
    rows = (CASES / "record_slipped.csv").read_text().splitlines()[1:]
    values = [float(line.split(",")[3]) for line in rows]
    vn = [values[index] - values[index + 1] for index in range(0, 30, 2)]
    assert all(-0.32 < value < -0.28 for value in vn)


def edited(tmp_path, transform):
    lines = transform((CASES / "record_known.csv").read_text().splitlines())
    path = tmp_path / "record.csv"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def renumbered(lines):
    return lines[:1] + [f"{half}," + line.split(",", 1)[1] for half, line in enumerate(lines[1:])]


@pytest.mark.parametrize(
    "transform, words",
    [
        (lambda lines: [], "empty"),
        (lambda lines: lines[:1], "empty"),
        (lambda lines: ["half,frame,ref,vout_v"] + lines[1:], "header"),
        (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0] + ",nan"] + lines[6:], "not finite"),
        (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0] + ",inf"] + lines[6:], "not finite"),
        (lambda lines: lines[:5] + [lines[5] + ",0.1"] + lines[6:], "fields"),
        (lambda lines: lines[:5] + [lines[5].replace("vref1", "vrf1")] + lines[6:], "reference"),
        (lambda lines: lines[:5] + [lines[5].replace(",0,", ",2,")] + lines[6:], "frame"),
        (lambda lines: lines[:5] + [lines[5].replace("4,", "4.0,", 1)] + lines[6:], "integer"),
        (lambda lines: lines[:3] + lines[4:] + [lines[3]], "half"),
        (lambda lines: renumbered(lines[:1] + lines[3:] + lines[1:3]), "start with frame"),
        (lambda lines: renumbered(lines[:1] + lines[2:] + lines[1:2]), "start with frame"),
        (
            lambda lines: lines[:1] + [line.replace("vref1", "x").replace("vcm", "vref1").replace("x", "vcm") for line in lines[1:]],
            "vref1",
        ),
    ],
)
def test_garbled_record_is_refused(tmp_path, transform, words):
    with pytest.raises(RecordError, match=words):
        read_record(edited(tmp_path, transform))


def test_record_with_one_step_out_of_window_is_refused(tmp_path):
    # unit 3 stepped 6 % high is outside 0.3 V +- 5 %
    def raise_unit_3(lines):
        fields = lines[7].split(",")
        fields[3] = f"{float(fields[3]) + 0.3 * 0.065:.9f}"
        return lines[:7] + [",".join(fields)] + lines[8:]

    with pytest.raises(RecordError, match="unit 3"):
        read_record(edited(tmp_path, raise_unit_3))


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        read_record(tmp_path / "absent.csv")


def test_values_are_finite():
    assert all(math.isfinite(value) for value in measured_pct("record_known.csv"))
