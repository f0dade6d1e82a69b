"""The sequencer through the stock OpenROAD flow, as a command bench.

Runs flow/run.sh and prints the violations that the flow's reports count, the worst setup and
hold slack over its slow and fast corners, and the routed areas. Any report or metric that is
missing or unreadable fails the bench.
"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from lifecap.bench import ROOT, BenchError

DESIGN = "sky130hd/lifecap_sequencer/base"
CORNERS = ("slow", "fast")

# violations, each from the last stage that reports it
ROUTE_METRICS = {
    "route_drc_violations": "detailedroute__route__drc_errors",
    "antenna_violations": "detailedroute__antenna__violating__nets",
}
PLACEMENT_METRICS = {
    "placement_violations": "design__violations",
}
FINISH_METRICS = {
    "max_slew_violations": "finish__timing__drv__max_slew",
    "max_cap_violations": "finish__timing__drv__max_cap",
    "max_fanout_violations": "finish__timing__drv__max_fanout",
    "setup_violations": "finish__timing__drv__setup_violation_count",
    "hold_violations": "finish__timing__drv__hold_violation_count",
    "flow_errors": "finish__flow__errors__count",
}
AREA_METRICS = {
    "core_area_um2": "finish__design__core__area",
    "die_area_um2": "finish__design__die__area",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "cell_count": "finish__design__instance__count__stdcell",
}


class FlowError(BenchError):
    pass


def read_metrics(path, names):
    """The named metrics of one flow stage's JSON, each a finite number."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    values = {}
    for figure, key in names.items():
        if key not in metrics:
            raise FlowError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {key} is {value!r}, not a number")
        values[figure] = value
    return values


def count_drc_report(path):
    """Violations listed in the detailed router's DRC report; an empty report lists none."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"{path}:{number}: unread line {line!r}")
    return count


def parse_corner_slack(text, corners=CORNERS):
    """Setup slack, hold slack (ns) and Liberty files of each corner, from the corner slack report."""
    slacks = {}
    pattern = re.compile(r"(\S+) setup_slack_ns (\S+) hold_slack_ns (\S+) liberty (\S+\.lib(?:,\S+\.lib)*)")
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise FlowError(f"line {number}: unread line {line!r}")
        corner = match.group(1)
        if corner in slacks:
            raise FlowError(f"line {number}: corner {corner} twice")
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise FlowError(f"line {number}: slack is not a number") from None
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise FlowError(f"line {number}: slack of {corner} is not finite (unconstrained?)")
        slacks[corner] = (setup, hold, match.group(4))
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise FlowError("no slack for corner " + ", ".join(missing))
    extra = sorted(set(slacks) - set(corners))
    if extra:
        raise FlowError("slack for unknown corner " + ", ".join(extra))
    return slacks


def read_derate(path):
    """Early and late derate of cell and net delays, from the SDC that the flow wrote last."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    derates = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        if len(words) != 3 or words[1] not in ("-early", "-late"):
            raise FlowError(f"{path}: derate not on every cell and net delay: {line!r}")
        try:
            derates[words[1][1:]] = float(words[2])
        except ValueError:
            raise FlowError(f"{path}: unread derate {line!r}") from None
    missing = [side for side in ("early", "late") if side not in derates]
    if missing:
        raise FlowError(f"{path} sets no {' or '.join(missing)} derate")
    return derates["early"], derates["late"]


def collect(work_home):
    """Every figure of one finished flow run under work_home."""
    work_home = Path(work_home)
    logs = work_home / "logs" / DESIGN
    reports = work_home / "reports" / DESIGN
    results = work_home / "results" / DESIGN

    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing; the flow did not finish")

    violations = {}
    violations.update(read_metrics(logs / "5_2_route.json", ROUTE_METRICS))
    listed = count_drc_report(reports / "5_route_drc.rpt")
    if listed != violations["route_drc_violations"]:
        raise FlowError(f"the router's DRC report lists {listed} violations and its metric "
                        f"counts {violations['route_drc_violations']}")
    violations.update(read_metrics(logs / "5_3_fillcell.json", PLACEMENT_METRICS))
    violations.update(read_metrics(logs / "6_report.json", FINISH_METRICS))

    slack_report = reports / "6_corner_slack.rpt"
    if not slack_report.is_file():
        raise FlowError(f"{slack_report} is missing")
    slacks = parse_corner_slack(slack_report.read_text())

    figures = dict(violations)
    figures["violations"] = sum(violations.values())
    for corner, (setup, hold, _) in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["setup_slack_ns"] = min(setup for setup, _, _ in slacks.values())
    figures["hold_slack_ns"] = min(hold for _, hold, _ in slacks.values())
    figures.update(read_metrics(logs / "6_report.json", AREA_METRICS))
    conditions = {
        "libraries": {corner: liberty for corner, (_, _, liberty) in slacks.items()},
        "derate": read_derate(results / "6_final.sdc"),
    }
    return figures, conditions


def run_flow(work_home):
    """Runs the flow script and returns its CPU time in seconds, its own and its children's."""
    log = Path(work_home) / "flow.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work_home)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise FlowError(f"the flow exited {result.returncode}; see {log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work_home", nargs="?", help="the flow's WORK_HOME (default: $SIGNOFF_DIR/orfs)")
    args = parser.parse_args(argv)
    try:
        if args.work_home:
            work_home = Path(args.work_home).resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            work_home = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
        else:
            raise FlowError("no WORK_HOME given and SIGNOFF_DIR is not set")
        work_home.mkdir(parents=True, exist_ok=True)
        cpu_seconds = run_flow(work_home)
        figures, conditions = collect(work_home)
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    corners = ", ".join(f"{corner} ({liberty})" for corner, liberty in conditions["libraries"].items())
    early, late = conditions["derate"]
    print(f"flow: routed and extracted, timed at {corners}, derate early {early:g} late {late:g}")
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
