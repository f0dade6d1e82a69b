"""Datasheet plots from one sign-off run of the monitor: per-unit error, noise spectrum, wake-up.

Reads the run folders that ``signoff run`` (or ``signoff sim``) leaves under its output folder and
writes generated PNG files into doc/plots.
"""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
UNIT_ERROR_LIMIT_PCT = 0.02
WAKE_TIME = 20.49e-6


class PlotError(RuntimeError):
    pass


def read_settings(path):
    values = {}
    for line in path.read_text().splitlines():
        key, separator, value = line.partition(" = ")
        if separator:
            values[key] = value
    return values


def scan_runs(spec_dir):
    """Each scan run's corner, seed, netlist kind and per-unit errors."""
    runs = []
    for settings_path in sorted((spec_dir / "scan").glob("*/scan_run.txt")):
        settings = read_settings(settings_path)
        for key in ("corner", "array", "seed"):
            if key not in settings:
                raise PlotError(f"{settings_path} gives no {key}")
        units_path = settings_path.parent / "scan_units.csv"
        with open(units_path) as handle:
            errors = [float(row["error_pct"]) for row in csv.DictReader(handle)]
        if len(errors) != 16:
            raise PlotError(f"{units_path} holds {len(errors)} units, not 16")
        runs.append({"folder": settings_path.parent.name, "errors": errors, **settings})
    if not runs:
        raise PlotError(f"no scan run under {spec_dir / 'scan'}")
    return runs


def read_columns(path, count):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise PlotError(f"{path} line {number}: {len(fields)} columns, expected {count}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path} holds no waveform")
    return list(zip(*rows))


def plot_unit_errors(pyplot, runs, path):
    figure, axes = pyplot.subplots(figsize=(7, 3.6))
    units = list(range(16))
    for run in runs:
        colour = CORNER_COLOURS.get(run["corner"], "tab:gray")
        if run["seed"]:
            axes.plot(units, run["errors"], "o", color=colour, markersize=3, alpha=0.45)
        else:
            axes.plot(units, run["errors"], "o-", color=colour, markersize=5, linewidth=1,
                      label=f"{run['corner']}, no mismatch")
    axes.plot([], [], "o", color="tab:gray", markersize=3, alpha=0.45, label="mismatch samples (small dots)")
    for limit in (UNIT_ERROR_LIMIT_PCT, -UNIT_ERROR_LIMIT_PCT):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xticks(units)
    axes.set_xlabel("unit")
    axes.set_ylabel("read minus true dCn/<C> (%)")
    axes.set_ylim(-0.025, 0.025)
    kinds = sorted({run["array"] for run in runs})
    axes.set_title(f"Per-unit error of one CDS pair, {' and '.join(kinds)} array, limit +-0.02 %", fontsize=9)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_noise(pyplot, spec_dir, path):
    files = sorted((spec_dir / "noise").glob("*/noise_spectrum_pin.txt"))
    if not files:
        raise PlotError(f"no noise spectrum under {spec_dir / 'noise'}")
    figure, axes = pyplot.subplots(figsize=(7, 3.6))
    for spectrum_path in files:
        corner = spectrum_path.parent.name
        frequency, density = read_columns(spectrum_path, 2)
        axes.loglog(frequency, [1e9 * value for value in density], color=CORNER_COLOURS.get(corner.split("_")[0]),
                    label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/sqrt(Hz))")
    axes.set_title("Noise density at the tester pin, hold at Vcm + 0.3 V, 85 C (.noise)", fontsize=9)
    axes.set_xlim(1e2, 1e10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_wakeup(pyplot, spec_dir, path):
    waveform_path = spec_dir / "wakeup" / "tt" / "wakeup_waveform.txt"
    time_axis, pin, ota_out, valid, ibias, ota_bias = read_columns(waveform_path, 6)
    micro = [1e6 * (value - WAKE_TIME) for value in time_axis]
    figure, (analog, bias) = pyplot.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})
    analog.plot(micro, ota_out, color="tab:gray", linewidth=0.8, label="OTA output")
    analog.plot(micro, pin, color="tab:blue", label="tester pin (1 kOhm, 20 pF)")
    analog.plot(micro, [0.8 + 0.1 * value / max(valid) for value in valid], color="tab:purple",
                linewidth=0.8, label="valid (scaled)")
    analog.set_ylabel("V")
    analog.set_ylim(0.75, 1.45)
    analog.legend(fontsize=7, loc="upper right")
    analog.grid(alpha=0.3)
    analog.set_title("Wake-up from 20 us of power-down, tt, 1.8 V, 27 C, extracted core", fontsize=9)
    bias.plot(micro, ibias, label="ibias pin (5 pF pad)")
    bias.plot(micro, ota_bias, label="OTA bias gate")
    bias.set_ylabel("V")
    bias.set_xlabel("time from the rising wake (us)")
    bias.legend(fontsize=7, loc="center right")
    bias.grid(alpha=0.3)
    bias.set_xlim(-0.5, 3.5)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="output folder of a signoff run of signoff/lifecapmonitor.toml")
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)
    spec_dir = Path(args.run) / "spec"
    plots = Path(args.plots)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        runs = scan_runs(spec_dir)
        plots.mkdir(parents=True, exist_ok=True)
        plot_unit_errors(pyplot, runs, plots / "unit_error.png")
        plot_noise(pyplot, spec_dir, plots / "noise_spectrum.png")
        plot_wakeup(pyplot, spec_dir, plots / "wakeup.png")
    except (PlotError, OSError, ValueError, KeyError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote unit_error.png, noise_spectrum.png and wakeup.png in {plots} from {len(runs)} scan runs of {spec_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
