"""Field scan of the sixteen units on transistors, as a sign-off command bench.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, or by hand with
``python3 -m lifecap.scan --corner tt`` (models from the kit, netlist from cells/).
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from lifecap import capacitance, deviations, record

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEAF_CELLS = ("lifecap_array", "lifecap_ota", "lifecap_buffer", "lifecap_bias")
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# process, supply, temperature, resistor and capacitor corner of each sign-off corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical", "nom"),
    "ss": ("ss", 1.62, -40, "high", "high", "high"),
    "ff": ("ff", 1.98, 85, "low", "low", "low"),
}

TICK = 62.5e-9
HALVES = 32
RESET_RELEASE = 50e-9
WAKE_RISE = 150e-9
# 2 sync + 8 wake + 32 halves of 16 ticks + 1 idle tick, and some margin
STOP_TIME = WAKE_RISE + (2 + 8 + HALVES * 16 + 1 + 4) * TICK
SAMPLE_LEAD = 2e-9

SELECTS = " ".join(f"sel{unit}" for unit in range(16))
UNIT_PRINTS = "\n".join(f"print @c.xtop.xarray.xunit{unit}.c1[capacitance]" for unit in range(16))
PHASES = "reset sample sample_wide hold ref_vref1 ref_vcm"
RECORD_PROBES = "v(pin) v(valid) v(frame) v(ref_vref1)"


class ScanError(RuntimeError):
    pass


def sequencer_view(run_dir):
    """The sequencer's SPICE view with its compiled RTL linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the view names a lower-case link beside
    the deck instead of the project path.
    """
    compiled = ROOT / "build" / "rtl" / "lifecap_sequencer.vvp"
    if not compiled.is_file():
        raise ScanError(f"{compiled} is missing; run make first")
    link = run_dir / "lifecap_sequencer.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(compiled)
    text = (ROOT / "benches" / "cosim" / "lifecap_sequencer.spice").read_text()
    project_path = "$ROOT/build/rtl/lifecap_sequencer.vvp"
    if project_path not in text:
        raise ScanError("the sequencer view no longer names " + project_path)
    view = run_dir / "lifecap_sequencer.spice"
    view.write_text(text.replace(project_path, "./lifecap_sequencer.vvp"))
    return view


def kit_header(corner):
    """Model includes for a run outside signoff, the same files that signoff's header names."""
    if corner not in CORNERS:
        raise ScanError(f"unknown corner {corner}; known corners are {', '.join(CORNERS)}")
    process, vdd, temp, res, cap, passive = CORNERS[corner]
    continuous = KIT_MODELS / "continuous"
    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{passive}.spice",
        continuous / f"parameters_cap_{passive}.spice",
    ]
    files += [continuous / f"models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [
        KIT_MODELS / "corners" / f"{process}.spice",
        KIT_MODELS / "corners" / process / "specialized_cells.spice",
        KIT_MODELS / "rescap" / f"res_{res}__cap_{cap}.spice",
        KIT_MODELS / "rescap" / f"res_{res}__cap_{cap}__lin.spice",
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ScanError("kit model files missing: " + ", ".join(missing))
    lines = [f"* {corner}, {vdd} V, {temp} C"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {path}" for path in files]
    lines += [f".temp {temp}", f".param vdd={vdd}", ".param vref1=1.2", ".param vcm=0.9"]
    return "\n".join(lines) + "\n"


def kit_subcircuits(names, defined):
    text = KIT_CELLS.read_text()
    blocks = []
    for name in sorted(set(names) - set(defined)):
        match = re.search(r"^\.subckt " + re.escape(name) + r" .*?^\.ends", text, re.S | re.M | re.I)
        if not match:
            raise ScanError(f"kit cell {name} not found in {KIT_CELLS}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


def defined_subcircuits(text):
    return {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def used_kit_cells(text):
    return {m.group(1).lower() for m in re.finditer(r"\b(sky130_fd_sc_hd__\w+)", text, re.I)}


def deck_text(corner, header, netlist, sequencer, top, stop_time, probes=RECORD_PROBES):
    return f"""lifecap field scan at {corner}
.include {header}
* reltol 3e-4 moves each vn by up to 5 uV against 1e-4 and saves a third of the time
.options reltol=3e-4 trtol=10 vntol=1e-6 abstol=1e-12
.include {netlist}
.include {top}
.include {sequencer}

* bench supplies and references
vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
ibias vdda ibias_pin 10u
vref1_source vref1_bench 0 {{vref1}}
rvref1 vref1_bench vref1 100
vcm_source vcm_bench 0 {{vcm}}
rvcm vcm_bench vcm 100

* tester controls, 1 ns edges behind 50 ohm
vclk clk_source 0 pulse(0 {{vdd}} 0 1n 1n 30.25n 62.5n)
rclk clk_source clk 50
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 1e-9:.4e} {{vdd}})
rrst rst_source rst_n 50
vwake wake_source 0 pwl(0 0 {WAKE_RISE:.4e} 0 {WAKE_RISE + 1e-9:.4e} {{vdd}})
rwake wake_source wake 50
vtm tm_source 0 0
rtm tm_source tm 50
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 50

* tester pin
rpin pin_out pin 1k
cpin pin 0 20p

xsequencer clk rst_n wake tm strobe pd {SELECTS} {PHASES} valid frame busy lifecap_sequencer_cosim
xtop vdda vccd 0 ibias_pin vref1 vcm pin_out pd {SELECTS} {PHASES} lifecap_top

.control
set num_threads=1
save {probes}
tran 50n {stop_time:.6e}
wrdata scan_waves.txt {probes}
{UNIT_PRINTS}
.endc
.end
"""


def write_deck(run_dir, corner, header, netlist, name, stop_time, probes=RECORD_PROBES, print_units=True):
    """Units set to the scrambled deviations, kit cells added, sequencer linked, deck written."""
    edited = deviations.edit_units(netlist, deviations.SCRAMBLED_DEVIATIONS_PCT)
    top = ROOT / "cells" / "lifecap_top.spice"
    kit = kit_subcircuits(used_kit_cells(edited + top.read_text()), defined_subcircuits(edited))
    (run_dir / "scan_cells.spice").write_text(edited + "\n" + kit)
    sequencer = sequencer_view(run_dir)
    deck = deck_text(corner, header, run_dir / "scan_cells.spice", sequencer, top, stop_time, probes)
    if not print_units:
        deck = deck.replace("\n" + UNIT_PRINTS, "")
    (run_dir / name).write_text(deck)


def run_ngspice(run_dir, name):
    """Runs a deck in its folder; a failed or incomplete run raises ScanError."""
    log = run_dir / (Path(name).stem + ".log")
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall = time.monotonic()
    result = subprocess.run(["ngspice", "-b", name], cwd=run_dir, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    wall = time.monotonic() - wall
    log.write_text(result.stdout + result.stderr)
    # d_cosim without its compiled module still exits 0, so the log is searched as well
    failure = re.search(
        r"^Error|simulation interrupted|aborted|unable to open input file|mismatched xspice",
        result.stdout + result.stderr, re.M | re.I)
    if result.returncode != 0 or failure:
        raise ScanError(f"ngspice failed (exit {result.returncode}); see {log}")
    return result, cpu, wall


def sample_record(waves_path, vdd):
    rows = []
    columns = None
    with open(waves_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            values = [float(field) for field in fields]
            rows.append(values)
    if not rows:
        raise ScanError("the transient wrote no waveform")
    columns = list(zip(*rows))
    time_axis, pin, valid, frame, ref = columns[0], columns[1], columns[3], columns[5], columns[7]
    threshold = vdd / 2

    def value_at(series, when):
        for index in range(1, len(time_axis)):
            if time_axis[index] >= when:
                t0, t1 = time_axis[index - 1], time_axis[index]
                share = (when - t0) / (t1 - t0) if t1 > t0 else 0.0
                return series[index - 1] + share * (series[index] - series[index - 1])
        raise ScanError(f"no waveform at {when:.4e} s")

    falls = []
    for index in range(1, len(time_axis)):
        if valid[index - 1] >= threshold > valid[index]:
            t0, t1 = time_axis[index - 1], time_axis[index]
            share = (valid[index - 1] - threshold) / (valid[index - 1] - valid[index])
            falls.append(t0 + share * (t1 - t0))

    halves = []
    for half, edge in enumerate(falls):
        when = edge - SAMPLE_LEAD
        halves.append(
            {
                "half": half,
                "frame": int(value_at(frame, when) > threshold),
                "reference": "vref1" if value_at(ref, when) > threshold else "vcm",
                "vout_v": value_at(pin, when),
            }
        )
    return halves


def write_record(path, halves):
    with open(path, "w") as handle:
        handle.write("half,frame,reference,vout_v\n")
        for row in halves:
            handle.write(f"{row['half']},{row['frame']},{row['reference']},{row['vout_v']:.9f}\n")


def prepare(args):
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "scan" / args.corner)
    run_dir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = run_dir / "header.spice"
        header.write_text(kit_header(args.corner))
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if netlist_path:
        netlist = Path(netlist_path).read_text()
    else:
        netlist = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAF_CELLS)
    vdd = float(os.environ.get("SIGNOFF_VDD") or CORNERS[args.corner][1])
    return run_dir, header, netlist, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args(argv)

    try:
        run_dir, header, netlist, vdd = prepare(args)

        write_deck(run_dir, args.corner, header, netlist, "scan.sp", STOP_TIME)
        result, cpu, wall = run_ngspice(run_dir, "scan.sp")

        truth = capacitance.parse_capacitances(result.stdout)
        halves = sample_record(run_dir / "scan_waves.txt", vdd)
        write_record(run_dir / "scan_record.csv", halves)
        rows = record.read_record(run_dir / "scan_record.csv")
        vn = record.unit_vn(rows)[0]
        measured = record.ratio_deviation(vn)
        true = record.truth_deviation(truth)
        worst_index, worst_error = record.worst_unit(measured, true)
    except (ScanError, record.RecordError, capacitance.CapacitanceError, OSError, ValueError) as error:
        print(f"scan failed: {error}", file=sys.stderr)
        return 1

    nominal = 2e-15 * (22.21 + 0.15) ** 2
    print("unit  set_pct  true_pct  read_pct  error_pct  vn_v")
    for unit in range(16):
        print(
            f"{unit:4d}  {deviations.SCRAMBLED_DEVIATIONS_PCT[unit]:+7.3f}  {100 * true[unit]:+8.4f}  "
            f"{100 * measured[unit]:+8.4f}  {100 * (measured[unit] - true[unit]):+9.5f}  {vn[unit]:.6f}"
        )
    spread = [100 * (c / nominal - 1) - d for c, d in zip(truth, deviations.SCRAMBLED_DEVIATIONS_PCT)]
    print(f"read-back capacitance minus set deviation: {min(spread):+.4f} to {max(spread):+.4f} %")
    print(f"worst unit {worst_index}")
    print(f"ngspice cpu time {cpu:.0f} s, wall time {wall:.0f} s")
    print(f"unit_error_pct = {worst_error:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
