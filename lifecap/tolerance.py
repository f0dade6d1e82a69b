"""Simulator share of the field scan: the scan at its tolerance against references at one corner."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

from lifecap.scan import ROOT

CONFIG = "signoff/lifecapmonitor.toml"
RUN_DIR = ROOT / "build" / "signoff" / "lifecapmonitor.sim.scan" / "spec" / "scan"
OUT_DIR = ROOT / "build" / "tolerance"
BUDGET_UV = 5.0

# name, tolerance, clock
RUNS = (
    ("chosen", "chosen", "digital"),
    ("half", "half", "digital"),
    ("analog_clock", "tight", "analog"),
)


class ToleranceError(RuntimeError):
    pass


def simulate(corner, name, tolerance, clock):
    """One signoff scan at the corner, its results copied out before the next run empties the folder."""
    env = dict(os.environ, LIFECAP_SCAN_TOLERANCE=tolerance, LIFECAP_SCAN_CLOCK=clock)
    command = ["signoff", "sim", CONFIG, "scan", "--corner", corner, "--samples", "0"]
    print("$ LIFECAP_SCAN_TOLERANCE={} LIFECAP_SCAN_CLOCK={} {}".format(tolerance, clock, " ".join(command)), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    source = RUN_DIR / corner
    target = OUT_DIR / corner / name
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for file in ("command.log", "scan_units.csv", "scan_run.txt", "scan_record.csv", "scan.log"):
        if (source / file).is_file():
            shutil.copy(source / file, target / file)
    (target / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (target / "scan_units.csv").is_file():
        raise ToleranceError(f"the {name} scan failed; see {target}")
    return target


def read_units(folder):
    with open(folder / "scan_units.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    if [int(row["unit"]) for row in rows] != list(range(16)):
        raise ToleranceError(f"{folder / 'scan_units.csv'} does not hold units 0 to 15")
    return [(float(row["vn_v"]), float(row["read_pct"]), float(row["error_pct"])) for row in rows]


def read_run(folder):
    values = {}
    for line in (folder / "scan_run.txt").read_text().splitlines():
        key, _, value = line.partition(" = ")
        values[key] = value
    return values


def largest_shift(base, other):
    """Largest per-unit change of Vn in uV and of the read dCn/<C> in %, with their units."""
    vn = [abs(b[0] - o[0]) * 1e6 for b, o in zip(base, other)]
    read = [abs(b[1] - o[1]) for b, o in zip(base, other)]
    vn_unit = max(range(16), key=lambda unit: vn[unit])
    read_unit = max(range(16), key=lambda unit: read[unit])
    return vn[vn_unit], vn_unit, read[read_unit], read_unit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--compare-only", action="store_true", help="compare the runs already in build/tolerance")
    args = parser.parse_args(argv)

    try:
        folders = {}
        for name, tolerance, clock in RUNS:
            folder = OUT_DIR / args.corner / name
            if not args.compare_only:
                folder = simulate(args.corner, name, tolerance, clock)
            folders[name] = folder
        results = {name: read_units(folder) for name, folder in folders.items()}
        runs = {name: read_run(folder) for name, folder in folders.items()}
    except (ToleranceError, OSError, KeyError, ValueError) as error:
        print(f"tolerance failed: {error}", file=sys.stderr)
        return 1

    print(f"{'run':13s} {'array':9s} {'clock':7s} {'options':55s} {'cpu_s':>6s} {'points':>7s} {'worst_pct':>9s}")
    for name, values in runs.items():
        worst = max(abs(error) for _, _, error in results[name])
        print(f"{name:13s} {values['array']:9s} {values['clock']:7s} {values['options']:55s} "
              f"{float(values['cpu_s']):6.0f} {values['timepoints']:>7s} {worst:9.5f}")

    failed = False
    for name in ("half", "analog_clock"):
        vn, vn_unit, read, read_unit = largest_shift(results["chosen"], results[name])
        verdict = "within" if vn <= BUDGET_UV else "over"
        failed = failed or vn > BUDGET_UV
        print(f"chosen against {name}: largest shift of Vn {vn:.2f} uV (unit {vn_unit}), "
              f"of dCn/<C> {read:.5f} % (unit {read_unit}), {verdict} the {BUDGET_UV:g} uV budget")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
