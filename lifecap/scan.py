"""Field scan of the sixteen units on transistors, a sign-off command bench.

signoff runs it (``make scan`` calls ``signoff sim signoff/lifecapmonitor.toml scan``) and gives
the corner, the models and the netlist through its SIGNOFF_* variables.
"""

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

from lifecap import bench, capacitance, deviations, record

ROOT = Path(__file__).resolve().parent.parent

TICK = 62.5e-9
HALVES = 32
RESET_RELEASE = 50e-9
WAKE_RISE = 150e-9
WAKE_TICKS = 6
# 2 sync + the wake count + 32 halves of 16 ticks + 1 idle tick, and some margin
STOP_TIME = WAKE_RISE + (2 + WAKE_TICKS + HALVES * 16 + 1 + 4) * TICK
SAMPLE_LEAD = 2e-9

# A 1 ns tester ramp starting on the tick crosses vdd/2 after 0.5 ns, and the input bridge adds
# 10 ps. The digital clock has its edges at those instants, so both clocks give the same ticks.
CLOCK_DELAY = 0.51e-9
MARK_LEAD = 10e-12

# With XSPICE devices in the deck ngspice replaces a trtol above 1 by 1, or by the integer xtrtol
# if that is set, so a trtol above 1 must be a whole number.
#
# The charge part of the truncation-error test binds on the extracted array. An isolated top plate
# holds its sample on capacitors alone, and every charge below chgtol gets an error allowance set by
# reltol times chgtol. reltol = 1.25e-4 at the default chgtol met the 5 uV share at every corner
# with fewer time points than a lower chgtol at a looser reltol.
TOLERANCES = {
    "chosen": {"reltol": 1.25e-4, "vntol": 1e-6, "abstol": 1e-12, "chgtol": 1e-14, "trtol": 1},
    "half": {"reltol": 6.25e-5, "vntol": 5e-7, "abstol": 5e-13, "chgtol": 5e-15, "trtol": 0.5},
    "tight": {"reltol": 5e-5, "vntol": 1e-6, "abstol": 1e-12, "chgtol": 1e-15, "trtol": 1},
}
CLOCKS = ("digital", "analog")

SELECTS = " ".join(f"sel{unit}" for unit in range(16))
PHASES = "reset sample sample_wide hold ref_vref1 ref_vcm"
RECORD_PROBES = "v(pin) v(valid) v(frame) v(ref_vref1)"
PLOT_PROBES = ("v(pin)", "v(xtop.ota_out)", "v(reset)", "v(sample)", "v(sample_wide)", "v(hold)",
               "v(ref_vref1)", "v(ref_vcm)", "v(sel0)", "v(valid)")


class ScanError(RuntimeError):
    pass


def clock_edges(stop_time, start_time=0.0):
    edges = []
    for tick in range(round(start_time / TICK), int(stop_time / TICK) + 2):
        edges += [tick * TICK + CLOCK_DELAY, tick * TICK + TICK / 2 + CLOCK_DELAY]
    return edges


def write_clock(run_dir, stop_time, start_time=0.0):
    """The digital clock's edges, and a breakpoint source with a corner just before each edge."""
    edges = clock_edges(stop_time, start_time)
    states = ["0 0s"] + [f"{edge:.6e} {'1s' if index % 2 == 0 else '0s'}" for index, edge in enumerate(edges)]
    (run_dir / "scan_clock.txt").write_text("\n".join(states) + "\n")
    words = []
    for edge in edges:
        words += [f"{edge - MARK_LEAD:.6e}", "0"]
    lines = ["+ " + " ".join(words[start:start + 16]) for start in range(0, len(words), 16)]
    (run_dir / "scan_clock_marks.spice").write_text("vclock_marks clock_marks 0 pwl(0 0\n" + "\n".join(lines) + ")\n")


def clock_lines(clock):
    if clock == "analog":
        return ("* tester clock, 1 ns edges behind 50 ohm\n"
                "vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)\n"
                "rclk clk_source clk 50\n"
                "cclk clk 0 20f\n"), "clk", "lifecap_sequencer_cosim"
    # d_cosim cannot take back a step, and XSPICE runs it up to the end of the step being tried.
    # A breakpoint just before each edge lets the analog solution reach the edge first, so a step
    # rejected later never asks the co-simulator for an earlier time.
    return ("* tester clock, 16 MHz, edges where the tester's 1 ns ramp crosses vdd/2\n"
            "aclock [clock] tester_clock\n"
            ".model tester_clock d_source input_file=\"scan_clock.txt\"\n"
            ".include scan_clock_marks.spice\n"), "clock", "lifecap_sequencer_clocked"


def simulator_options(tolerance):
    return " ".join(f"{name}={value:g}" for name, value in TOLERANCES[tolerance].items())


def trtol_variable(tolerance):
    trtol = TOLERANCES[tolerance]["trtol"]
    if trtol <= 1:
        return ""
    if trtol != int(trtol):
        raise ScanError(f"trtol {trtol} above 1 must be a whole number, because ngspice takes it as xtrtol")
    return f"set xtrtol={int(trtol)}\n"


def deck_text(corner, header, netlist, sequencer, top, units, tolerance, clock, extra_capacitors=()):
    options = simulator_options(tolerance)
    clock_source, clock_node, sequencer_cell = clock_lines(clock)
    printed = [unit.instance for unit in units] + list(extra_capacitors)
    unit_prints = "\n".join(f"print {capacitance.probe(instance)}" for instance in printed)
    return f"""lifecap field scan at {corner}
.include {header}
* KLU takes about a quarter off the CPU of the default solver and gives the same Vn
.options {options} klu
.include {netlist}
.include {top}
.include {sequencer}

* bench supplies and references, 5 pF of pad, ESD and trace on each fed pin
vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
ibias vdda ibias_pin 10u
cibias_pad ibias_pin 0 5p
vref1_source vref1_bench 0 {{vref1}}
rvref1 vref1_bench vref1 100
cvref1_pad vref1 0 5p
vcm_source vcm_bench 0 {{vcm}}
rvcm vcm_bench vcm 100
cvcm_pad vcm 0 5p

{clock_source}
* tester controls, 1 ns edges behind 50 ohm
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

xsequencer {clock_node} rst_n wake tm strobe pd {SELECTS} {PHASES} valid frame busy {sequencer_cell}
xtop vdda vccd 0 ibias_pin vref1 vcm pin_out pd {SELECTS} {PHASES} lifecap_top

.control
set num_threads=1
{trtol_variable(tolerance)}save {RECORD_PROBES} {" ".join(PLOT_PROBES)}
tran 50n {STOP_TIME:.6e}
wrdata scan_waves.txt {RECORD_PROBES}
wrdata scan_phases.txt {" ".join(PLOT_PROBES)}
{unit_prints}
rusage all
.endc
.end
"""


def write_deck(run_dir, corner, header, netlist, tolerance, clock, extra_capacitors=()):
    """Units set to the scrambled deviations, kit cells added, sequencer linked, deck written.

    The deck prints the read-back capacitance of every unit and of each instance in extra_capacitors.
    """
    units = deviations.find_units(netlist)
    edited = deviations.edit_units(netlist, deviations.SCRAMBLED_DEVIATIONS_PCT)
    top = ROOT / "cells" / "lifecap_top.spice"
    kit = bench.kit_cells(edited + top.read_text(), bench.defined_subcircuits(edited))
    (run_dir / "scan_cells.spice").write_text(edited + "\n" + kit)
    write_clock(run_dir, STOP_TIME)
    sequencer = bench.sequencer_view(run_dir)
    deck = deck_text(corner, header, run_dir / "scan_cells.spice", sequencer, top, units, tolerance, clock,
                     extra_capacitors)
    (run_dir / "scan.sp").write_text(deck)
    return units


def run_ngspice(run_dir, name):
    """Runs a deck through the testbenches' runner and returns its output with the CPU and wall time."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall = time.monotonic()
    output = bench.run_ngspice(run_dir, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    return output, cpu, time.monotonic() - wall


def run_statistics(text):
    """Time points, rejected time points and Newton iterations of the transient."""
    values = {}
    for key in ("Transient timepoints", "Rejected timepoints", "Transient iterations"):
        match = re.search(r"^" + key + r"\s*=\s*(\d+)", text, re.M)
        if not match:
            raise ScanError(f"ngspice printed no '{key}'")
        values[key] = int(match.group(1))
    return values


def sample_record(waves_path, vdd):
    rows = []
    with open(waves_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            rows.append([float(field) for field in fields])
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


def write_units(path, vn, measured, true):
    with open(path, "w") as handle:
        handle.write("unit,set_pct,true_pct,read_pct,error_pct,vn_v\n")
        for unit in range(16):
            handle.write(
                f"{unit},{deviations.SCRAMBLED_DEVIATIONS_PCT[unit]:+.3f},{100 * true[unit]:+.7f},"
                f"{100 * measured[unit]:+.7f},{100 * (measured[unit] - true[unit]):+.7f},{vn[unit]:.9f}\n")


def settings():
    """Run folder, models, netlist and supply from signoff, tolerance and clock from the caller."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ScanError(
            "run the scan through signoff (make scan, or signoff sim signoff/lifecapmonitor.toml scan); "
            "not set: " + ", ".join(missing))
    tolerance = os.environ.get("LIFECAP_SCAN_TOLERANCE", "chosen")
    if tolerance not in TOLERANCES:
        raise ScanError(f"LIFECAP_SCAN_TOLERANCE={tolerance}; known: {', '.join(TOLERANCES)}")
    clock = os.environ.get("LIFECAP_SCAN_CLOCK", "digital")
    if clock not in CLOCKS:
        raise ScanError(f"LIFECAP_SCAN_CLOCK={clock}; known: {', '.join(CLOCKS)}")
    return {
        "run_dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "tolerance": tolerance,
        "clock": clock,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    try:
        run = settings()
        run_dir = run["run_dir"]
        run_dir.mkdir(parents=True, exist_ok=True)
        netlist = run["netlist"].read_text()

        units = write_deck(run_dir, run["corner"], run["header"], netlist, run["tolerance"], run["clock"])
        output, cpu, wall = run_ngspice(run_dir, "scan.sp")
        statistics = run_statistics(output)

        truth = capacitance.parse_capacitances(output, [unit.instance for unit in units])
        halves = sample_record(run_dir / "scan_waves.txt", run["vdd"])
        write_record(run_dir / "scan_record.csv", halves)
        rows = record.read_record(run_dir / "scan_record.csv")
        vn = record.unit_vn(rows)[0]
        measured = record.ratio_deviation(vn)
        true = record.truth_deviation(truth)
        worst_index, worst_error = record.worst_unit(measured, true)
    except (ScanError, bench.BenchError, record.RecordError, capacitance.CapacitanceError, deviations.NetlistError,
            OSError, ValueError) as error:
        print(f"scan failed: {error}", file=sys.stderr)
        return 1

    write_units(run_dir / "scan_units.csv", vn, measured, true)
    netlist_kind = "schematic" if all(unit.instance == f"xunit{unit.index}" for unit in units) else "extracted"
    options = simulator_options(run["tolerance"])
    summary = {
        "corner": run["corner"], "vdd": run["vdd"], "temp": run["temp"], "seed": run["seed"],
        "array": netlist_kind, "tolerance": run["tolerance"], "options": options, "clock": run["clock"],
        "cpu_s": round(cpu, 1), "wall_s": round(wall, 1),
        "timepoints": statistics["Transient timepoints"], "rejected": statistics["Rejected timepoints"],
        "iterations": statistics["Transient iterations"],
    }
    (run_dir / "scan_run.txt").write_text("".join(f"{key} = {value}\n" for key, value in summary.items()))

    nominal = deviations.mim_capacitance(deviations.NOMINAL_SIZE_UM)
    print(f"{netlist_kind} array, {run['corner']}, {run['vdd']} V, {run['temp']:g} C, "
          f"{run['clock']} clock, {options}")
    print("unit  instance  set_pct  true_pct  read_pct  error_pct  vn_v")
    for unit in units:
        index = unit.index
        print(
            f"{index:4d}  {unit.instance:>8s}  {deviations.SCRAMBLED_DEVIATIONS_PCT[index]:+7.3f}  "
            f"{100 * true[index]:+8.4f}  {100 * measured[index]:+8.4f}  "
            f"{100 * (measured[index] - true[index]):+9.5f}  {vn[index]:.6f}"
        )
    spread = [100 * (c / nominal - 1) - d for c, d in zip(truth, deviations.SCRAMBLED_DEVIATIONS_PCT)]
    print(f"read-back capacitance minus set deviation: {min(spread):+.4f} to {max(spread):+.4f} %")
    print(f"worst unit {worst_index}")
    print(f"ngspice cpu time {cpu:.0f} s, wall time {wall:.0f} s, "
          f"{statistics['Transient timepoints']} time points ({statistics['Rejected timepoints']} rejected), "
          f"{statistics['Transient iterations']} iterations")
    print(f"unit_error_pct = {worst_error:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
