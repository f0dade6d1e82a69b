"""Simulator share of the field scan: the scan at its tolerance against references, at each corner."""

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


def simulate(corners, name, tolerance, clock):
    """One signoff scan a corner, the corners side by side, results copied out before the next run."""
    env = dict(os.environ, LIFECAP_SCAN_TOLERANCE=tolerance, LIFECAP_SCAN_CLOCK=clock)
    command = ["signoff", "sim", CONFIG, "scan", "--corner", ",".join(corners), "--samples", "0",
               "-j", str(len(corners))]
    print("$ LIFECAP_SCAN_TOLERANCE={} LIFECAP_SCAN_CLOCK={} {}".format(tolerance, clock, " ".join(command)), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    targets = {}
    for corner in corners:
        source = RUN_DIR / corner
        target = OUT_DIR / corner / name
        if target.exists():
            shutil.rmtree(target)
        target.mkdir(parents=True)
        for file in ("command.log", "scan_units.csv", "scan_run.txt", "scan_record.csv", "scan.log"):
            if (source / file).is_file():
                shutil.copy(source / file, target / file)
        (target / "signoff.log").write_text(result.stdout + result.stderr)
        # signoff exits non-zero for a missed row too, so the scan's own result decides
        log = (target / "command.log").read_text() if (target / "command.log").is_file() else ""
        if "unit_error_pct = " not in log or not (target / "scan_units.csv").is_file():
            raise ToleranceError(f"the {name} scan at {corner} failed (signoff exit {result.returncode}); see {target}")
        targets[corner] = target
    return targets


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


def shifts(base, other):
    """Per-unit change of Vn in uV, its mean over the units, and the change of the read dCn/<C> in %."""
    vn = [(o[0] - b[0]) * 1e6 for b, o in zip(base, other)]
    read = [o[1] - b[1] for b, o in zip(base, other)]
    return vn, sum(vn) / len(vn), read


def largest(values):
    unit = max(range(len(values)), key=lambda index: abs(values[index]))
    return abs(values[unit]), unit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt,ss,ff", help="corners, with commas between them")
    parser.add_argument("--runs", default=",".join(name for name, _, _ in RUNS),
                        help="runs to simulate, by name; chosen is always compared")
    parser.add_argument("--compare-only", action="store_true", help="compare the runs already in build/tolerance")
    args = parser.parse_args(argv)
    wanted = set(args.runs.split(",")) | {"chosen"}
    unknown = wanted - {name for name, _, _ in RUNS}
    if unknown:
        print(f"tolerance failed: unknown runs {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1

    corners = args.corner.split(",")
    try:
        folders = {corner: {} for corner in corners}
        for name, tolerance, clock in (run for run in RUNS if run[0] in wanted):
            if args.compare_only:
                made = {corner: OUT_DIR / corner / name for corner in corners}
            else:
                made = simulate(corners, name, tolerance, clock)
            for corner in corners:
                folders[corner][name] = made[corner]
        results = {corner: {name: read_units(folder) for name, folder in runs.items()}
                   for corner, runs in folders.items()}
        runs = {corner: {name: read_run(folder) for name, folder in named.items()} for corner, named in folders.items()}
    except (ToleranceError, OSError, KeyError, ValueError) as error:
        print(f"tolerance failed: {error}", file=sys.stderr)
        return 1

    failed = False
    worst = (0.0, None, None)
    for corner in corners:
        print(f"{corner}:")
        print(f"  {'run':13s} {'array':9s} {'clock':7s} {'options':55s} {'cpu_s':>6s} {'points':>7s} {'worst_pct':>9s}")
        for name, values in runs[corner].items():
            error = max(abs(unit_error) for _, _, unit_error in results[corner][name])
            print(f"  {name:13s} {values['array']:9s} {values['clock']:7s} {values['options']:55s} "
                  f"{float(values['cpu_s']):6.0f} {values['timepoints']:>7s} {error:9.5f}")
        for name in (name for name in ("half", "analog_clock") if name in results[corner]):
            vn, mean, read = shifts(results[corner]["chosen"], results[corner][name])
            vn_largest, vn_unit = largest(vn)
            read_largest, read_unit = largest(read)
            # dCn/<C> in uV at the nominal 0.3 V step
            read_uv = read_largest * 1e-2 * 0.3e6
            if name == "half":
                failed = failed or vn_largest > BUDGET_UV
                if vn_largest >= worst[0]:
                    worst = (vn_largest, corner, vn_unit)
            print(f"  chosen against {name}:")
            print(f"    largest shift of Vn {vn_largest:.2f} uV (unit {vn_unit}), mean over the units {mean:+.2f} uV")
            print(f"    largest shift of dCn/<C> {read_largest:.5f} % (unit {read_unit}), {read_uv:.2f} uV at the 0.3 V step")
            print(f"    {'within' if vn_largest <= BUDGET_UV else 'over'} the {BUDGET_UV:g} uV budget")
    if worst[1] is not None:
        print(f"largest shift at half the tolerance: {worst[0]:.2f} uV, unit {worst[2]} at {worst[1]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
