import csv
import math
from dataclasses import dataclass

HEADER = ("half", "frame", "reference", "vout_v")
UNITS = 16
HALVES_PER_SCAN = 2 * UNITS
STEP_V = 0.3
STEP_TOLERANCE = 0.05


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    half: int
    frame: int
    reference: str
    vout_v: float


def _parse_row(fields, line):
    if len(fields) != len(HEADER):
        raise RecordError(f"line {line}: {len(fields)} fields, expected {len(HEADER)}")
    half_text, frame_text, reference, vout_text = (field.strip() for field in fields)
    try:
        half = int(half_text)
    except ValueError:
        raise RecordError(f"line {line}: half is not an integer: {half_text!r}") from None
    if frame_text not in ("0", "1"):
        raise RecordError(f"line {line}: frame must be 0 or 1, not {frame_text!r}")
    if reference not in ("vref1", "vcm"):
        raise RecordError(f"line {line}: reference must be vref1 or vcm, not {reference!r}")
    try:
        vout = float(vout_text)
    except ValueError:
        raise RecordError(f"line {line}: vout_v is not a number: {vout_text!r}") from None
    if not math.isfinite(vout):
        raise RecordError(f"line {line}: vout_v is not finite: {vout_text!r}")
    return Row(half, int(frame_text), reference, vout)


def parse_record(lines):
    reader = csv.reader(lines)
    try:
        header = next(reader)
    except StopIteration:
        raise RecordError("empty record") from None
    except csv.Error as error:
        raise RecordError(f"line 1: {error}") from None
    if not header:
        raise RecordError("empty record: blank first line")
    if tuple(field.strip() for field in header) != HEADER:
        raise RecordError(f"line 1: header must be {','.join(HEADER)}, not {','.join(header)}")

    rows = []
    try:
        for fields in reader:
            rows.append(_parse_row(fields, reader.line_num))
    except csv.Error as error:
        raise RecordError(f"line {reader.line_num}: {error}") from None
    validate(rows)
    return rows


def read_record(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            return parse_record(handle)
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: not text: {error}") from None


def validate(rows):
    """Refuse a record that is not whole aligned scans of plausible CDS pairs."""
    if not rows:
        raise RecordError("empty record: no half-measurements")
    if len(rows) % HALVES_PER_SCAN:
        raise RecordError(
            f"truncated record: {len(rows)} halves is not a whole number of {HALVES_PER_SCAN}-half scans"
        )
    for position, row in enumerate(rows):
        if row.half != position:
            raise RecordError(f"half {row.half} found where half {position} was expected")
    if rows[0].frame != 1 or rows[0].reference != "vref1":
        raise RecordError("record does not start with frame = 1 on a vref1 half")
    for position, row in enumerate(rows):
        expected_frame = 1 if position % HALVES_PER_SCAN == 0 else 0
        if row.frame != expected_frame:
            raise RecordError(f"half {position}: frame is {row.frame}, expected {expected_frame}")
        expected_reference = "vref1" if position % 2 == 0 else "vcm"
        if row.reference != expected_reference:
            raise RecordError(f"half {position}: reference is {row.reference}, expected {expected_reference}")

    # Vn of every pair must be near the nominal step: a slipped record pairs the Vcm half of one
    # unit with the Vref1 half of the next (about -0.3 V), which the ratio alone cannot see.
    low = STEP_V * (1 - STEP_TOLERANCE)
    high = STEP_V * (1 + STEP_TOLERANCE)
    for pair, vn in enumerate(_pairs_vref1_first(rows)):
        if not low <= vn <= high:
            scan, unit = divmod(pair, UNITS)
            raise RecordError(
                f"scan {scan} unit {unit}: Vn = {vn:.6f} V outside {low:.3f} to {high:.3f} V"
            )


def _pairs_vref1_first(rows):
    return [rows[index].vout_v - rows[index + 1].vout_v for index in range(0, len(rows), 2)]


def unit_vn(rows):
    """Vn = V(vref1 half) - V(vcm half) for each unit, one list of 16 for each scan."""
    validate(rows)
    values = _pairs_vref1_first(rows)
    return [values[start:start + UNITS] for start in range(0, len(values), UNITS)]


def _relative_to_mean(values, what):
    if len(values) != UNITS:
        raise ValueError(f"{len(values)} {what} given, expected {UNITS}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{what} not all finite")
    mean = sum(values) / len(values)
    if mean == 0:
        raise ValueError(f"mean of {what} is zero")
    return [(value - mean) / mean for value in values]


def ratio_deviation(vn):
    """(Vn - <V>)/<V> of one scan, as a fraction."""
    return _relative_to_mean(vn, "Vn values")


def truth_deviation(capacitances):
    """(Cn - <C>)/<C>, as a fraction."""
    return _relative_to_mean(capacitances, "capacitances")


def worst_unit(measured, truth):
    """Index of the largest absolute error and that error in % (100 times the ratio difference)."""
    if len(measured) != len(truth) or not measured:
        raise ValueError(f"{len(measured)} measured and {len(truth)} true values")
    errors = [abs(m - t) * 100 for m, t in zip(measured, truth)]
    index = max(range(len(errors)), key=lambda unit: errors[unit])
    return index, errors[index]
