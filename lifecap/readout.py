import argparse
import sys

from lifecap.capacitance import CapacitanceError, read_capacitances
from lifecap.record import RecordError, ratio_deviation, read_record, truth_deviation, unit_vn, worst_unit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lifecap.readout", description="dCn/<C> of each unit from a tester record")
    parser.add_argument("record", help="CSV record: half,frame,reference,vout_v")
    parser.add_argument("--truth", help="ngspice print of each unit's capacitance")
    args = parser.parse_args(argv)

    try:
        scans = unit_vn(read_record(args.record))
    except (OSError, RecordError) as error:
        print(f"error: record {args.record} refused: {error}", file=sys.stderr)
        return 2
    truth = None
    if args.truth:
        try:
            truth = truth_deviation(read_capacitances(args.truth))
        except (OSError, CapacitanceError) as error:
            print(f"error: truth {args.truth} refused: {error}", file=sys.stderr)
            return 2

    worst = None
    for scan, vn in enumerate(scans):
        measured = ratio_deviation(vn)
        if truth is None:
            print(f"scan {scan}")
            print("unit  dcn_pct")
            for unit, value in enumerate(measured):
                print(f"{unit:4d}  {value * 100:+.5f}")
            unit, _ = worst_unit(measured, [0.0] * len(measured))
            candidate = (abs(measured[unit]) * 100, scan, unit)
        else:
            print(f"scan {scan}")
            print("unit  dcn_pct   truth_pct  error_pct")
            for unit, (value, true_value) in enumerate(zip(measured, truth)):
                print(f"{unit:4d}  {value * 100:+.5f}  {true_value * 100:+.5f}  {(value - true_value) * 100:+.5f}")
            unit, error = worst_unit(measured, truth)
            candidate = (error, scan, unit)
        if worst is None or candidate[0] > worst[0]:
            worst = candidate

    size, scan, unit = worst
    if truth is None:
        print(f"largest deviation: scan {scan} unit {unit}, {size:.5f} %")
    else:
        print(f"worst unit: scan {scan} unit {unit}, error {size:.5f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
