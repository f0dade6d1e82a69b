"""Records of the readout model that are too long for CI: 64-sample averaging and array statistics.

Block figures and noise terms come from the stage and noise testbenches that `make averaging` and
`make statistics` run first through signoff; this script runs the readout model on them and writes
doc/averaging.rst or doc/statistics.rst, and build/records/*.csv for the plot.
"""

import argparse
import csv
import math
import random
import re
import statistics
import sys
import zlib
from pathlib import Path

from lifecap import deviations, record, stage

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "records"
CORNERS = ("tt", "ss", "ff")
LEVELS = {"vref1": 1.2, "vcm": 0.9}
AVERAGED = 64
AVERAGING_RESULTS = 100
ARRAYS = 300
REPEATED_RESULTS = 100
PAPER_CYCLES = 100
PAPER_RESULTS = 50
# kit MIM mismatch, sigma(dC/C) = 4.7e-3 / sqrt(area in um^2)
MISMATCH_COEFFICIENT = 4.7e-3
NOISE_TERMS = ("unit_sample_uv", "island_reset_uv", "hold_low_uv", "hold_high_uv")
PAPER = ('"A Precision Mismatch Measurement Technique for Integrated Capacitor Array Using a '
         'Switched Capacitor Amplifier", section III.B')


class RecordsError(RuntimeError):
    pass


def seed_of(name):
    """A fixed seed for a readable name."""
    return zlib.crc32(name.encode()) & 0x7FFFFFFF


def printed_figures(text, names):
    values = {}
    for name in names:
        found = re.findall(r"^" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise RecordsError(f"{name}: printed {len(found)} times, expected once")
        value = float(found[0])
        if not math.isfinite(value):
            raise RecordsError(f"{name} = {found[0]}")
        values[name] = value
    return values


def read_pairs(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordsError(f"{path} line {number}: expected a name and a value")
        values[fields[0]] = float(fields[1])
    return values


def run_folder(bench, corner):
    """The corner's run of a testbench; a row's conditions may add to the folder's name (tt_temp_85)."""
    runs = BUILD / bench / "spec" / bench
    found = [folder for folder in sorted(runs.glob(f"{corner}*"))
             if folder.is_dir() and (folder.name == corner or folder.name.startswith(corner + "_"))]
    if len(found) != 1:
        raise RecordsError(f"{len(found)} runs of the {bench} testbench at {corner} in {runs}, expected one; "
                           "the make target runs it first")
    return found[0]


def corner_inputs(corner):
    """Block file, nominal unit and feedback capacitance, and noise file of one corner."""
    stage_dir = run_folder("stage", corner)
    blocks = stage_dir / "model_blocks.txt"
    missing = set(stage.BLOCK_KEYS) - set(read_pairs(blocks))
    if missing:
        raise RecordsError(f"{blocks} lacks {', '.join(sorted(missing))}")
    read_back = read_pairs(stage_dir / "stage_units.txt")

    noise_dir = run_folder("noise", corner)
    terms = printed_figures((noise_dir / "run.log").read_text(), NOISE_TERMS + ("noise_uv",))
    temperature = re.search(r"^\.temp\s+(\S+)", (noise_dir / "run.sp").read_text(), re.M)
    if not temperature:
        raise RecordsError(f"{noise_dir / 'run.sp'} has no .temp line")
    noise = BUILD / f"noise_{corner}.txt"
    noise.write_text("".join(f"{name} {terms[name]:.6f}\n" for name in NOISE_TERMS))
    return {
        "blocks": blocks, "unit_c": read_back["unit0"], "feedback_c": read_back["feedback"],
        "noise": noise, "terms": terms, "temperature": temperature.group(1),
    }


def compiled_model():
    BUILD.mkdir(parents=True, exist_ok=True)
    return stage.model_testbench(BUILD)


def model_scans(compiled, inputs, capacitances, feedback, name, scans):
    """Vn of each unit in each of a number of noisy field scans of the model."""
    units = BUILD / f"{name}_units.txt"
    stage.write_units(units, capacitances, feedback)
    rows = stage.run_model(BUILD, compiled, units, inputs["blocks"], BUILD / f"{name}_record.csv", LEVELS,
                           scans=scans, noise=inputs["noise"], seed=seed_of(name))
    result = record.unit_vn(rows)
    if len(result) != scans:
        raise RecordsError(f"{name}: {len(result)} scans read back, {scans} run")
    return result


def averaged(scans, count):
    """dCn/<C> of consecutive groups of scans, each from the mean Vn of its group."""
    results = []
    for start in range(0, len(scans) - count + 1, count):
        group = scans[start:start + count]
        mean_vn = [sum(scan[unit] for scan in group) / count for unit in range(deviations.UNITS)]
        results.append(record.ratio_deviation(mean_vn))
    return results


def spread(results, unit):
    return statistics.pstdev(result[unit] for result in results)


def commit_text():
    path = BUILD / "commit.txt"
    if not path.is_file() or not path.read_text().strip():
        raise RecordsError(f"{path} is missing; the make target writes it")
    return path.read_text().strip()


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def averaging_record():
    compiled = compiled_model()
    nominal = [1 + value / 100 for value in deviations.SCRAMBLED_DEVIATIONS_PCT]
    per_corner = {}
    rows_csv = []
    for corner in CORNERS:
        inputs = corner_inputs(corner)
        capacitances = [inputs["unit_c"] * share for share in nominal]
        scans = model_scans(compiled, inputs, capacitances, inputs["feedback_c"], f"averaging-{corner}",
                            AVERAGED * AVERAGING_RESULTS)
        single = [record.ratio_deviation(scan) for scan in scans]
        means = averaged(scans, AVERAGED)
        truth = record.truth_deviation(capacitances)
        per_corner[corner] = {
            "inputs": inputs,
            "single": [spread(single, unit) for unit in range(deviations.UNITS)],
            "mean": [spread(means, unit) for unit in range(deviations.UNITS)],
            "error": max(abs(statistics.fmean(result[unit] for result in means) - truth[unit])
                         for unit in range(deviations.UNITS)),
        }
        for unit in range(deviations.UNITS):
            rows_csv.append({"corner": corner, "unit": unit,
                             "single_pair_pct": 100 * per_corner[corner]["single"][unit],
                             "mean_of_64_pct": 100 * per_corner[corner]["mean"][unit]})

    with open(BUILD / "averaging.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows_csv[0]))
        writer.writeheader()
        writer.writerows(rows_csv)

    lines = [
        "Repeatability with 64-sample averaging",
        "======================================",
        "",
        "Every figure on this page comes from the readout model, not from a transistor simulation.",
        "The model ran field scans of the sixteen units set to the scrambled deviations of the scan",
        "testbench, each unit's capacitance scaled by the stage's read-back unit at the corner, with",
        "the block figures of the stage testbench at that corner and kT/C noise sized from the noise",
        "testbench's terms at that corner. One result is the dCn/<C> of one CDS pair a unit, and an",
        f"averaged result takes the mean Vn of {AVERAGED} consecutive pairs before the ratio.",
        f"Each corner ran {AVERAGED * AVERAGING_RESULTS} scans with a fixed named seed, which give",
        f"{AVERAGED * AVERAGING_RESULTS} single results and {AVERAGING_RESULTS} averaged ones a unit.",
        "The noise testbench runs at 85 C, the temperature of its sign-off row, at every corner.",
        "",
    ]
    header = ["Corner", "Noise testbench at", "Noise terms per half (unit, summing node, hold low, hold high)",
              "Noise per CDS result", "Sigma of one pair, units", f"Sigma of the mean of {AVERAGED}, units",
              f"Worst bias of the mean of {AVERAGED} against the set units"]
    rows = []
    for corner in CORNERS:
        item = per_corner[corner]
        terms = item["inputs"]["terms"]
        rows.append([
            corner, f"{item['inputs']['temperature']} C",
            ", ".join(f"{terms[name]:.1f}" for name in NOISE_TERMS) + " uV",
            f"{terms['noise_uv']:.1f} uV",
            f"{100 * min(item['single']):.4f} to {100 * max(item['single']):.4f} %",
            f"{100 * min(item['mean']):.5f} to {100 * max(item['mean']):.5f} %",
            f"{100 * item['error']:.5f} %",
        ])
    lines += table(header, rows)
    lines += [
        "The bias column is the largest difference between a unit's mean over the averaged results",
        "and its set deviation. It holds the stage's additive term and finite gain, which the model",
        f"carries, and the noise left in the mean of the {AVERAGING_RESULTS} averaged results.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Unit",
    ]
    for corner in CORNERS:
        lines += [f"     - {corner}, one pair", f"     - {corner}, mean of {AVERAGED}"]
    for unit in range(deviations.UNITS):
        lines.append(f"   * - {unit}")
        for corner in CORNERS:
            lines += [f"     - {100 * per_corner[corner]['single'][unit]:.4f} %",
                      f"     - {100 * per_corner[corner]['mean'][unit]:.5f} %"]
    lines += [
        "",
        f"Made by ``make averaging`` on commit {commit_text()}: ``signoff sim`` of the stage and",
        "noise testbenches at tt, ss and ff, then ``python3 -m lifecap.records averaging``, which",
        "generated this file and build/records/averaging.csv. The plot doc/plots/repeatability.png",
        "is drawn from that file by ``python3 -m lifecap.repeatability_plot``.",
        "",
    ]
    (ROOT / "doc" / "averaging.rst").write_text("\n".join(lines))


def mismatch_sigma(unit_side_um=deviations.NOMINAL_SIZE_UM):
    return MISMATCH_COEFFICIENT / math.sqrt(unit_side_um * unit_side_um)


def drawn_array(inputs, name):
    draw = random.Random(seed_of(name))
    sigma = mismatch_sigma()
    units = [inputs["unit_c"] * (1 + draw.gauss(0.0, sigma)) for _ in range(deviations.UNITS)]
    return units, inputs["feedback_c"] * (1 + draw.gauss(0.0, sigma))


def statistics_record():
    compiled = compiled_model()
    inputs = corner_inputs("tt")
    sigma = mismatch_sigma()

    true_results, read_results, errors = [], [], []
    for index in range(ARRAYS):
        name = f"statistics-array-{index:03d}"
        units, feedback = drawn_array(inputs, name)
        scans = model_scans(compiled, inputs, units, feedback, name, AVERAGED)
        measured = averaged(scans, AVERAGED)[0]
        truth = record.truth_deviation(units)
        true_results.append(truth)
        read_results.append(measured)
        errors += [measured[unit] - truth[unit] for unit in range(deviations.UNITS)]

    by_index_true = [spread(true_results, unit) for unit in range(deviations.UNITS)]
    by_index_read = [spread(read_results, unit) for unit in range(deviations.UNITS)]
    within = [statistics.pstdev(result) for result in true_results]

    repeat_units, repeat_feedback = drawn_array(inputs, "statistics-array-000")
    repeated = {}
    for count, results in ((AVERAGED, REPEATED_RESULTS), (PAPER_CYCLES, PAPER_RESULTS)):
        name = f"repeatability-{count}"
        scans = model_scans(compiled, inputs, repeat_units, repeat_feedback, name, count * results)
        means = averaged(scans, count)
        differences = [[later[unit] - earlier[unit] for earlier, later in zip(means, means[1:])]
                       for unit in range(deviations.UNITS)]
        repeated[count] = [statistics.pstdev(values) for values in differences]

    with open(BUILD / "repeatability.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["unit", f"difference_sigma_{AVERAGED}_pct", f"difference_sigma_{PAPER_CYCLES}_pct"])
        for unit in range(deviations.UNITS):
            writer.writerow([unit, 100 * repeated[AVERAGED][unit], 100 * repeated[PAPER_CYCLES][unit]])

    terms = inputs["terms"]
    worst = max(abs(error) for error in errors)
    lines = [
        "Mismatch and repeatability statistics",
        "=====================================",
        "",
        "Every figure on this page comes from the readout model, not from a transistor simulation.",
        f"The model read {ARRAYS} arrays, each drawn with a fixed named seed from the kit's MIM",
        "mismatch as the kit's combined ngspice model set gives it (sw_mm_cmim = 4.7e-3, which the",
        "project's simulations use; the kit's other model set draws about six times more),",
        f"sigma(dC/C) = 4.7e-3/sqrt(area in um2), {100 * sigma:.4f} % for the",
        f"{deviations.NOMINAL_SIZE_UM} um unit, on the sixteen units and the feedback unit. It used the",
        "stage testbench's block figures at tt and kT/C noise sized from the noise testbench at tt",
        f"({terms['noise_uv']:.1f} uV per CDS result, testbench at {inputs['temperature']} C). Each",
        f"array's result is the mean Vn of {AVERAGED} field scans, as in the averaging record.",
        "",
    ]
    lines += table(
        ["Figure", "Model", f"Published ({PAPER}), 100 cycles averaged"],
        [
            ["sigma of dCn/<C> across arrays, by unit index",
             f"{100 * min(by_index_read):.4f} to {100 * max(by_index_read):.4f} % read, "
             f"{100 * min(by_index_true):.4f} to {100 * max(by_index_true):.4f} % true",
             "0.0067 to 0.013 % by capacitor index, over 50 chips"],
            ["sigma of dCn/<C> across the units of one array, mean over arrays",
             f"{100 * statistics.fmean(within):.4f} %", "not given"],
            [f"readout error at {AVERAGED}-sample averaging, all units of all arrays",
             f"sigma {100 * statistics.pstdev(errors):.5f} %, worst {100 * worst:.5f} %", "not given"],
            [f"repeatability, sigma of the difference of two consecutive results of one array, {AVERAGED} samples averaged",
             f"{100 * min(repeated[AVERAGED]):.5f} to {100 * max(repeated[AVERAGED]):.5f} % by unit "
             f"({REPEATED_RESULTS} results)", "not given"],
            [f"the same, {PAPER_CYCLES} samples averaged",
             f"{100 * min(repeated[PAPER_CYCLES]):.5f} to {100 * max(repeated[PAPER_CYCLES]):.5f} % by unit "
             f"({PAPER_RESULTS} results)", "0.0025 %, over 50 chips and 100 repetitions"],
        ])
    lines += [
        "The spread across arrays follows the kit's mismatch term for this unit, and the published",
        "chip was made in another process with other units, so the first row is not expected to",
        "agree. Both repeatability figures are the sigma of the difference of two consecutive",
        "results of the same unit, as the publication defines it. The model's noise terms are those",
        f"of the noise testbench at {inputs['temperature']} C, the temperature of its sign-off row.",
        "",
        f"Made by ``make statistics`` on commit {commit_text()}: ``signoff sim`` of the stage and noise",
        "testbenches at tt, then ``python3 -m lifecap.records statistics``, which generated this",
        "file and build/records/repeatability.csv.",
        "",
    ]
    (ROOT / "doc" / "statistics.rst").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=("averaging", "statistics"))
    args = parser.parse_args(argv)
    try:
        if args.record == "averaging":
            averaging_record()
        else:
            statistics_record()
    except (RecordsError, stage.StageError, record.RecordError, OSError, ValueError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
