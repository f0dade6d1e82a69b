"""Reset test of the sequencer in Icarus, on the RTL and on the synthesised netlist, as a command bench.

It compiles what it finds under the folder it is started in, so a fault's copy of the project is
what it simulates, and works in SIGNOFF_DIR (or --out).
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from lifecap import icarus

TOP = "lifecap_sequencer_reset_tb"
RTL = Path("rtl/lifecap_sequencer.sv")
SYNTH_SCRIPT = Path("rtl/lifecap_sequencer_synth.tcl")
TESTBENCH = Path("tests/sequencer/lifecap_sequencer_reset_tb.sv")

# The kit's functional models give each flop a 1 ns clock-to-Q, so the flops of a zero-delay
# netlist do not race their own clock edge.
NETLIST_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")


def synthesise(root, run_dir):
    netlist = run_dir / "lifecap_sequencer.v"
    log = run_dir / "synth.log"
    environment = dict(os.environ, SYNTH_OUTPUT=str(netlist))
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(SYNTH_SCRIPT)], cwd=root,
                                env=environment, capture_output=True, text=True)
    except OSError as error:
        raise icarus.SimulationError(f"yosys could not be started: {error}") from None
    if result.returncode != 0 or not netlist.is_file():
        raise icarus.SimulationError(f"synthesis failed (exit {result.returncode}); see {log}")
    text = netlist.read_text()
    cells = re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", text, re.M)
    if not cells or re.search(r"^\s*always\b", text, re.M):
        raise icarus.SimulationError(f"{netlist} is not a netlist of kit cells")
    return netlist, len(cells)


def run_view(root, run_dir, view, sources, defines=()):
    compiled = run_dir / f"reset_{view}.vvp"
    icarus.compile_bench([*sources, root / TESTBENCH], TOP, compiled, defines, cwd=run_dir)
    log = icarus.run_bench(compiled, cwd=run_dir)
    for name in ("checked_outputs", "unknown_outputs"):
        if name not in log.figures:
            raise icarus.LogError(f"the {view} run printed no {name}")
    if log.failed or log.passed:
        raise icarus.LogError(f"the {view} run printed cases, which the reset test has none of")
    if log.figures["checked_outputs"] <= 0:
        raise icarus.LogError(f"the {view} run checked no output")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lifecap.sequencer_reset", description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    root = Path.cwd()
    run_dir = icarus.run_folder(args.out)
    if run_dir is None:
        print("error: no run folder: give --out or run under signoff", file=sys.stderr)
        return 2

    try:
        netlist, cell_count = synthesise(root, run_dir)
        logs = {
            "rtl": run_view(root, run_dir, "rtl", [root / RTL]),
            "netlist": run_view(root, run_dir, "netlist", [*icarus.kit_verilog(), netlist], NETLIST_DEFINES),
        }
    except icarus.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # both views see the same stimulus, so they check the same number of outputs
    if logs["rtl"].figures["checked_outputs"] != logs["netlist"].figures["checked_outputs"]:
        print("error: the two views checked different numbers of outputs", file=sys.stderr)
        return 2

    print(f"netlist: {cell_count} sky130_fd_sc_hd cells from {SYNTH_SCRIPT}")
    for view, log in logs.items():
        for line in log.unknown:
            print(f"{view}: {line}")
        for phase, cycles, count in log.phases:
            if count:
                print(f"{view}: {count} unknown in phase {phase} ({cycles} cycles)")
    total = 0
    for view, log in logs.items():
        checked = int(log.figures["checked_outputs"])
        unknown = int(log.figures["unknown_outputs"])
        total += unknown
        print(f"{view}_checked_outputs = {checked}")
        print(f"{view}_unknown_outputs = {unknown}")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
