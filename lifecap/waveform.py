"""Plot of the first CDS pair of a field scan on transistors, for the datasheet.

Writes doc/plots/scan_waveform.png. The plot is generated: rerun ``make plots`` after a change
to the circuits or the sequencer.
"""

import argparse
import sys
from pathlib import Path

from lifecap import scan

PROBES = ["v(pin)", "v(xtop.ota_out)", "v(reset)", "v(sample)", "v(sample_wide)", "v(hold)",
          "v(ref_vref1)", "v(ref_vcm)", "v(sel0)", "v(valid)"]
PHASE_LABELS = ["reset", "sample", "sample_wide", "hold", "ref_vref1", "ref_vcm", "sel0", "valid"]

# wake synchronised in 2 ticks, 8 ticks of wake count, then the pair of unit 0
PAIR_START = scan.WAKE_RISE + 10 * scan.TICK
STOP_TIME = PAIR_START + 33 * scan.TICK


def simulate(corner, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = "\n".join((scan.ROOT / "cells" / f"{cell}.spice").read_text() for cell in scan.LEAF_CELLS)
    header = run_dir / "header.spice"
    header.write_text(scan.kit_header(corner))
    scan.write_deck(run_dir, corner, header, netlist, "waveform.sp", STOP_TIME, " ".join(PROBES),
                    print_units=False)
    scan.run_ngspice(run_dir, "waveform.sp")
    columns = list(zip(*[[float(field) for field in line.split()]
                         for line in (run_dir / "scan_waves.txt").read_text().splitlines() if line.strip()]))
    time_axis = columns[0]
    return time_axis, {probe: columns[2 * index + 1] for index, probe in enumerate(PROBES)}


def plot(time_axis, traces, vdd, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    micro = [1e6 * value for value in time_axis]
    figure, (analog, digital) = pyplot.subplots(
        2, 1, figsize=(7.5, 5.5), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    analog.plot(micro, traces["v(xtop.ota_out)"], label="OTA output", color="tab:gray", linewidth=0.8)
    analog.plot(micro, traces["v(pin)"], label="tester pin (after 1 kOhm, 20 pF)", color="tab:blue")
    analog.set_ylabel("V")
    analog.set_ylim(0.8, 1.3)
    analog.legend(loc="upper right", fontsize=8)
    analog.grid(alpha=0.3)
    analog.set_title("First CDS pair of a field scan (unit 0), schematic, tt, 1.8 V, 27 C", fontsize=9)

    for level, name in enumerate(PHASE_LABELS):
        values = [level * 1.3 + 0.9 * value / vdd for value in traces[f"v({name})"]]
        digital.plot(micro, values, linewidth=0.9)
        digital.text(1e6 * PAIR_START - 0.05, level * 1.3 + 0.3, name, ha="right", fontsize=7)
    digital.set_yticks([])
    digital.set_xlabel("time from the start of the run (us), wake at 0.15 us")
    digital.set_xlim(1e6 * PAIR_START - 0.35, 1e6 * STOP_TIME)
    analog.set_xlim(1e6 * PAIR_START - 0.35, 1e6 * STOP_TIME)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default=str(scan.ROOT / "doc" / "plots" / "scan_waveform.png"))
    args = parser.parse_args(argv)
    try:
        time_axis, traces = simulate(args.corner, scan.ROOT / "build" / "waveform" / args.corner)
    except (scan.ScanError, OSError, ValueError) as error:
        print(f"waveform failed: {error}", file=sys.stderr)
        return 1
    plot(time_axis, traces, scan.CORNERS[args.corner][1], Path(args.output))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
