"""Plot of the first CDS pair of a field scan on transistors, for the datasheet.

Reads the probes that the signoff scan writes into its run folder (``make plots`` runs the scan at
tt first) and writes doc/plots/scan_waveform.png, a generated file.
"""

import argparse
import sys
from pathlib import Path

from lifecap import scan

PHASE_LABELS = ["reset", "sample", "sample_wide", "hold", "ref_vref1", "ref_vcm", "sel0", "valid"]

# wake synchronised in 2 ticks, the wake count, then the pair of unit 0
PAIR_START = scan.WAKE_RISE + (2 + scan.WAKE_TICKS) * scan.TICK
STOP_TIME = PAIR_START + 33 * scan.TICK


class WaveformError(RuntimeError):
    pass


def read_run(run_dir):
    values = {}
    for line in (run_dir / "scan_run.txt").read_text().splitlines():
        key, _, value = line.partition(" = ")
        values[key] = value
    for key in ("corner", "vdd", "temp", "array"):
        if key not in values:
            raise WaveformError(f"{run_dir / 'scan_run.txt'} gives no {key}")
    return values


def read_traces(run_dir):
    rows = [[float(field) for field in line.split()]
            for line in (run_dir / "scan_phases.txt").read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) != 2 * len(scan.PLOT_PROBES):
        raise WaveformError(f"{run_dir / 'scan_phases.txt'} does not hold the {len(scan.PLOT_PROBES)} plot probes")
    window = [row for row in rows if PAIR_START - 0.4e-6 <= row[0] <= STOP_TIME]
    if not window or window[-1][0] < STOP_TIME - scan.TICK:
        raise WaveformError("the scan's probes do not cover the first CDS pair")
    columns = list(zip(*window))
    return columns[0], {probe: columns[2 * index + 1] for index, probe in enumerate(scan.PLOT_PROBES)}


def plot(time_axis, traces, run, path):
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
    analog.set_title(f"First CDS pair of a field scan (unit 0), {run['array']} array, {run['corner']}, "
                     f"{float(run['vdd']):g} V, {float(run['temp']):g} C", fontsize=9)

    for level, name in enumerate(PHASE_LABELS):
        values = [level * 1.3 + 0.9 * value / float(run["vdd"]) for value in traces[f"v({name})"]]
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
    parser.add_argument("run_dir", help="run folder of a signoff scan")
    parser.add_argument("--output", default=str(scan.ROOT / "doc" / "plots" / "scan_waveform.png"))
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir)
    try:
        run = read_run(run_dir)
        time_axis, traces = read_traces(run_dir)
    except (WaveformError, OSError, ValueError) as error:
        print(f"waveform failed: {error}", file=sys.stderr)
        return 1
    plot(time_axis, traces, run, Path(args.output))
    print(f"wrote {args.output} from the {run['array']} array at {run['corner']} ({run_dir})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
