"""Self-checking sequencer testbench around the readout model in Icarus, as a command bench.

It compiles what it finds under the folder it is started in, so a fault's copy of the project is
what it simulates, and works in SIGNOFF_DIR (or --out). Failed checks are counted in the figure
failures; only a run that could not be made or read exits non-zero.
"""

import argparse
import sys
from pathlib import Path

from lifecap import deviations, icarus, record

TOP = "lifecap_sequencer_tb"
SOURCES = (
    Path("rtl/lifecap_sequencer.sv"),
    Path("model/lifecap_readout.sv"),
    Path("tests/sequencer/lifecap_sequencer_tb.sv"),
)
VREF1 = 1.2
VCM = 0.9
ERROR_LIMIT_PCT = 0.02
RECORDS = (
    ("field scan", "field_record", "field_unit_error_pct"),
    ("test mode", "test_record", "test_mode_unit_error_pct"),
)

# Stage figures at the limits of the budgets, with offsets, parasitic and injection that CDS must
# remove, so that a half switched differently from its partner shows in the record.
STAGE = {
    "gain": 2000.0,
    "offset_v": 2e-3,
    "parasitic_f": 0.3e-12,
    "feedback_wiring_f": 2e-15,
    "top_injection_c": 4e-16,
    "reset_injection_c": -3e-16,
    "bottom_injection_c": 6e-15,
    "hold_injection_c": -5e-15,
    "additive_v": 2e-3,
    "tau_s": 40e-9,
    "buffer_offset_v": 1e-3,
    "buffer_gain": 0.999,
}


def unit_capacitances():
    """Each unit's capacitance at its scrambled deviation, and the feedback unit's, in F."""
    units = [deviations.mim_capacitance(deviations.width_for_deviation(deviation))
             for deviation in deviations.SCRAMBLED_DEVIATIONS_PCT]
    feedback = deviations.mim_capacitance(deviations.NOMINAL_SIZE_UM)
    return units, feedback


def write_inputs(run_dir):
    units, feedback = unit_capacitances()
    lines = [f"unit{index} {value:.9e}" for index, value in enumerate(units)] + [f"feedback {feedback:.9e}"]
    (run_dir / "units.txt").write_text("\n".join(lines) + "\n")
    (run_dir / "stage.txt").write_text("".join(f"{name} {value:.9e}\n" for name, value in STAGE.items()))
    return units


def check_record(path, truth):
    """Worst per-unit error of a record against the truth in %, or the reason it was refused."""
    try:
        rows = record.read_record(path)
    except record.RecordError as error:
        return None, f"record refused by the readout: {error}"
    scans = record.unit_vn(rows)
    if len(scans) != 1:
        return None, f"record holds {len(scans)} scans, expected 1"
    _, error_pct = record.worst_unit(record.ratio_deviation(scans[0]), record.truth_deviation(truth))
    if error_pct > ERROR_LIMIT_PCT:
        return error_pct, f"worst unit error {error_pct:.5f} % above {ERROR_LIMIT_PCT} %"
    return error_pct, None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lifecap.sequencer_bench", description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    root = Path.cwd()
    run_dir = icarus.run_folder(args.out)
    if run_dir is None:
        print("error: no run folder: give --out or run under signoff", file=sys.stderr)
        return 2

    records = {key: run_dir / f"{key}.csv" for _, key, _ in RECORDS}
    for path in records.values():
        if path.exists():
            path.unlink()

    try:
        truth = write_inputs(run_dir)
        compiled = run_dir / "sequencer_tb.vvp"
        icarus.compile_bench([root / source for source in SOURCES], TOP, compiled, cwd=run_dir)
        plusargs = [f"+units={run_dir / 'units.txt'}", f"+blocks={run_dir / 'stage.txt'}", "+noise_off",
                    f"+vref1={VREF1}", f"+vcm={VCM}"]
        plusargs += [f"+{key}={path}" for key, path in records.items()]
        log = icarus.run_bench(compiled, plusargs, cwd=run_dir)
        if log.figures.get("cases_passed") != len(log.passed) or log.figures.get("cases_failed") != len(log.failed):
            raise icarus.LogError("the case counts printed do not match the cases printed")
        for key, path in records.items():
            if not path.is_file():
                raise icarus.SimulationError(f"the testbench wrote no {path.name}")
    except (icarus.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failures = []
    for name in log.passed:
        print(f"PASS {name}")
    for case in log.failed:
        failures.append(case.name)
        print(f"FAIL {case.name} ({case.count} mismatches)")
        for detail in case.details:
            print(f"  {detail}")
    if log.model_errors:
        failures.append("readout model: no protocol error")
        print(f"FAIL readout model: no protocol error ({len(log.model_errors)} errors)")
        for line in log.model_errors[:20]:
            print(f"  {line}")
    else:
        print("PASS readout model: no protocol error")

    print(f"readout model, noise off, vref1 {VREF1} V, vcm {VCM} V, units at the scrambled deviations")
    for name, key, figure in RECORDS:
        error_pct, problem = check_record(records[key], truth)
        check = f"{name} read back through the readout within {ERROR_LIMIT_PCT} %"
        if problem:
            failures.append(check)
            print(f"FAIL {check}: {problem}")
        else:
            print(f"PASS {check}")
        if error_pct is not None:
            print(f"{figure} = {error_pct:.6f}")

    print(f"cases = {len(log.passed) + len(log.failed) + len(RECORDS) + 1}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
