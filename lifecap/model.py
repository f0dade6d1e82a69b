"""Readout model against the transistors, a sign-off command bench.

The stage's block runs are made at the corner, a transistor field scan reads the scrambled units,
and the readout model runs on the same read-back capacitances with its noise off.
"""

import argparse
import os
import sys
from pathlib import Path

from lifecap import bench, capacitance, deviations, record, scan, stage


class ModelError(RuntimeError):
    pass


def feedback_capacitance(text, feedback):
    probe = capacitance.probe(feedback).lower()
    values = [line.split("=", 1)[1] for line in text.splitlines() if line.strip().lower().startswith(probe)]
    if len(values) != 1:
        raise ModelError(f"the scan printed {len(values)} values of {probe}, expected 1")
    value = float(values[0])
    if not value > 0:
        raise ModelError(f"feedback unit capacitance {value}")
    return value


def transistor_scan(run, netlist_text):
    run_dir = run["dir"]
    tolerance = os.environ.get("LIFECAP_SCAN_TOLERANCE", "chosen")
    feedback = deviations.find_feedback(netlist_text)
    units = scan.write_deck(run_dir, run["corner"], run["header"], netlist_text, tolerance, "digital",
                            extra_capacitors=[feedback])
    output, cpu, _ = scan.run_ngspice(run_dir, "scan.sp")
    truth = capacitance.parse_capacitances(output, [unit.instance for unit in units])
    halves = scan.sample_record(run_dir / "scan_waves.txt", run["vdd"])
    scan.write_record(run_dir / "scan_record.csv", halves)
    rows = record.read_record(run_dir / "scan_record.csv")
    vn = record.unit_vn(rows)[0]
    return {"truth": truth, "feedback": feedback_capacitance(output, feedback), "vn": vn, "rows": rows,
            "cpu_s": cpu, "options": scan.simulator_options(tolerance)}


def model_scan(run, blocks_path, truth, feedback):
    run_dir = run["dir"]
    compiled = stage.model_testbench(run_dir)
    stage.write_units(run_dir / "model_units.txt", truth, feedback)
    rows = stage.run_model(run_dir, compiled, run_dir / "model_units.txt", blocks_path,
                           run_dir / "model_record.csv", run)
    scans = record.unit_vn(rows)
    if len(scans) != 1:
        raise ModelError(f"the model wrote {len(scans)} scans, expected 1")
    return scans[0], rows


def worst_difference(model_values, transistor_values, what):
    if len(model_values) != len(transistor_values) or not model_values:
        raise ModelError(f"{len(model_values)} {what} of the model against {len(transistor_values)} of the transistors")
    differences = [abs(m - t) for m, t in zip(model_values, transistor_values)]
    index = max(range(len(differences)), key=differences.__getitem__)
    return index, differences[index]


def compare(transistors, model_vn, model_rows=None):
    """Ratios, which every term common to the units cancels, and the Vn and held levels themselves."""
    vn_unit, vn_error = worst_difference(model_vn, transistors["vn"], "Vn values")
    true = record.truth_deviation(transistors["truth"])
    measured = record.ratio_deviation(transistors["vn"])
    modelled = record.ratio_deviation(model_vn)
    unit, error = record.worst_unit(modelled, measured)
    result = {"true": true, "measured": measured, "modelled": modelled, "worst_unit": unit,
              "model_error_pct": error, "vn_unit": vn_unit, "vn_error_uv": vn_error * 1e6}
    if model_rows is not None:
        half, half_error = worst_difference([row.vout_v for row in model_rows],
                                            [row.vout_v for row in transistors["rows"]], "held halves")
        result.update(half=half, half_error_uv=half_error * 1e6)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        run = bench.environment()
        netlist_text = Path(run["netlist"]).read_text()
        blocks = stage.measure(run)
        transistors = transistor_scan(run, netlist_text)
        model_vn, model_rows = model_scan(run, blocks["blocks_path"], transistors["truth"], transistors["feedback"])
        result = compare(transistors, model_vn, model_rows)
    except (ModelError, stage.StageError, bench.BenchError, scan.ScanError, record.RecordError,
            deviations.NetlistError, capacitance.CapacitanceError, OSError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(stage.report(blocks, run)))
    print(f"field scan of the scrambled units at {run['corner']}, transistors with the extracted array "
          f"({transistors['options']}), and the readout model on the same read-back capacitances, noise off")
    print(f"feedback unit {transistors['feedback'] * 1e12:.6f} pF (read back)")
    print("unit  true_pct  transistor_pct  model_pct  model_minus_transistor_pct  vn_transistor_v  vn_model_v")
    for unit in range(deviations.UNITS):
        print(f"{unit:4d}  {100 * result['true'][unit]:+8.4f}  {100 * result['measured'][unit]:+14.5f}  "
              f"{100 * result['modelled'][unit]:+9.5f}  "
              f"{100 * (result['modelled'][unit] - result['measured'][unit]):+26.6f}  "
              f"{transistors['vn'][unit]:.6f}  {model_vn[unit]:.6f}")
    transistor_error = max(abs(m - t) for m, t in zip(result["measured"], result["true"])) * 100
    model_truth_error = max(abs(m - t) for m, t in zip(result["modelled"], result["true"])) * 100
    print(f"transistor_error_pct = {transistor_error:.6f}")
    print(f"model_truth_error_pct = {model_truth_error:.6f}")
    print(f"worst unit {result['worst_unit']}")
    print(f"ngspice cpu time {blocks['cpu_s'] + transistors['cpu_s']:.1f} s "
          f"(stage {blocks['cpu_s']:.1f} s, scan {transistors['cpu_s']:.1f} s)")
    print(f"worst held half {result['half']} (unit {result['half'] // 2}, "
          f"{'vref1' if result['half'] % 2 == 0 else 'vcm'} half)")
    print(f"model_half_error_uv = {result['half_error_uv']:.2f}")
    print(f"worst Vn unit {result['vn_unit']}")
    print(f"model_vn_error_uv = {result['vn_error_uv']:.2f}")
    print(f"model_error_pct = {result['model_error_pct']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
