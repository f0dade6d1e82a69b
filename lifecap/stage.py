"""Block runs of the stage for the readout model, a sign-off command bench.

One unit is measured through a Vref1 half and a Vcm half on transistors with the extracted array,
and the loop's DC and AC figures come from a second, static deck. The figures are written to a
block file that the readout model reads, and the additive term K is what the model without K
misses between the two halves.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from lifecap import bench, capacitance, deviations, icarus, record, scan

ROOT = Path(__file__).resolve().parent.parent

TICK = 62.5e-9
# the sequencer's outputs switch 0.51 ns after the tester clock's tick, and the bridge adds 50 ps
EDGE_DELAY = 0.56e-9
EDGE = 0.5e-9
SAMPLE_LEAD = 2e-9
WAKE_TICKS = 2
UNIT = 0
HALVES = ("vref1", "vcm")
# The first of these windows after the transfer in which the pin's error keeps its sign and shrinks
# gives the settling time constant. A loop that overshoots early (seen at ff on the drawn core) is
# fitted on its tail.
SETTLE_WINDOWS = ((100e-9, 200e-9), (200e-9, 300e-9), (300e-9, 400e-9))
AC_FREQUENCY = 1e6
LOOP_OPTIONS = "reltol=1e-7 vntol=1e-10 abstol=1e-15"
PHASES = ("pd", "reset", "sample", "sample_wide", "hold", "ref_vref1", "ref_vcm")
PROBES = ("pin", "ota_out", "sum", "vcm", "xarray.top0", "xarray.bottom0")
BLOCK_KEYS = ("gain", "offset_v", "parasitic_f", "feedback_wiring_f", "top_injection_c",
              "reset_injection_c", "bottom_injection_c", "hold_injection_c", "additive_v", "tau_s",
              "buffer_offset_v", "buffer_gain")


class StageError(RuntimeError):
    pass


def top_body():
    """The statements of lifecap_top as top-level lines, so its inner nets can be driven and probed."""
    text = (ROOT / "cells" / "lifecap_top.spice").read_text()
    match = re.search(r"^\.subckt\s+lifecap_top\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise StageError("cells/lifecap_top.spice has no .subckt lifecap_top")
    lines = match.group(1).splitlines()
    body = []
    in_ports = True
    for line in lines[1:]:
        if in_ports and line.startswith("+"):
            continue
        in_ports = False
        body.append(line)
    return "\n".join(body)


def tick_state(half, tick):
    """Sequencer outputs in one tick of a field half, as rtl/lifecap_sequencer.sv decodes them."""
    high = half % 2 == 0
    return {
        "pd": 0,
        "sel": 1,
        "reset": int(1 <= tick <= 6),
        "sample": int(1 <= tick <= 7),
        "sample_wide": int(tick <= 8),
        "hold": int(tick >= 8),
        "ref_vref1": int(tick != 0 and high),
        "ref_vcm": int(tick != 0 and not high),
    }


def schedule():
    """States of every tick: the end of the wake count, two halves of the unit, the idle hold tick."""
    states = [{"pd": 0, "sel": 0, "reset": 1, "sample": 0, "sample_wide": 0, "hold": 0,
               "ref_vref1": 0, "ref_vcm": 1}] * WAKE_TICKS
    for half in range(len(HALVES)):
        states += [tick_state(half, tick) for tick in range(16)]
    last = dict(states[-1], reset=0, sample=0, sample_wide=0, hold=1, ref_vref1=0, ref_vcm=1)
    return states + [last]


def tick_start(tick):
    return tick * TICK + EDGE_DELAY


def half_tick(half, tick):
    return WAKE_TICKS + 16 * half + tick


def end_of(half, tick):
    return tick_start(half_tick(half, tick) + 1) - SAMPLE_LEAD


def pwl(states, name, node):
    points = [(0.0, states[0][name])]
    for tick in range(1, len(states)):
        before, after = states[tick - 1][name], states[tick][name]
        if before != after:
            start = tick_start(tick)
            points += [(start, before), (start + EDGE, after)]
    words = " ".join(f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points)
    return f"v{node} {node} 0 pwl({words})"


def supplies():
    return """* bench supplies and references, 5 pF of pad, ESD and trace on each fed pin
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vvss vss 0 0
ibias vdda ibias 10u
cibias_pad ibias 0 5p
vref1_source vref1_bench 0 {vref1}
rvref1 vref1_bench vref1 100
cvref1_pad vref1 0 5p
vcm_source vcm_bench 0 {vcm}
rvcm vcm_bench vcm 100
cvcm_pad vcm 0 5p

* tester pin
rpin pin_out pin 1k
cpin pin 0 20p

* idle units
""" + "\n".join(f"vsel{unit} sel{unit} 0 0" for unit in range(16) if unit != UNIT)


def transient_deck(run, cells, units, feedback, options):
    states = schedule()
    stop = tick_start(len(states)) + 5e-9
    sources = "\n".join([pwl(states, name, name) for name in PHASES] + [pwl(states, "sel", f"sel{UNIT}")])
    prints = "\n".join(f"print {capacitance.probe(instance, 'xarray')}" for instance in (units[UNIT].instance, feedback))
    return f"""lifecap stage block run, one unit through a vref1 and a vcm half, at {run['corner']}
.include {run['header']}
.options {options} klu
.include {cells}

{supplies()}

* sequencer outputs with the bridge's 0.5 ns edges, into the kit drivers of lifecap_top
{sources}

{top_body()}

.control
set num_threads=1
save {" ".join(f"v({probe})" for probe in PROBES)}
tran 50n {stop:.6e}
wrdata stage_waves.txt {" ".join(f"v({probe})" for probe in PROBES)}
{prints}
rusage all
.endc
.end
"""


def loop_deck(run, cells, units, feedback):
    prints = "\n".join(f"print {capacitance.probe(instance, 'xarray')}" for instance in (units[UNIT].instance, feedback))
    return f"""lifecap stage loop figures, DC loop closed by an inductor, at {run['corner']}
.include {run['header']}
.options {LOOP_OPTIONS}
.include {cells}

{supplies()}

* hold configuration: unit 0 on the summing node, its bottom plate on vcm
vpd pd 0 0
vsel0 sel0 0 {{vdd}}
vreset reset 0 0
vsample sample 0 0
vsample_wide sample_wide 0 0
vhold hold 0 {{vdd}}
vref_vref1 ref_vref1 0 0
vref_vcm ref_vcm 0 {{vdd}}

{top_body()}

* dc loop, open above a few hertz, holds ota_out at sum + vlevel
vlevel loop_middle sum 0
lloop loop_middle ota_out 1e9

* ac drive of the output, and an ac current into the summing node
cground ota_out ground_switch 1
rground ground_switch ground_drive 1e15
vground ground_drive 0 dc 0 ac 0
isum 0 sum dc 0 ac 0

.control
set num_threads=1
op
print v(sum) v(ota_out) v(vcm)
alter vlevel dc = {{vref1 - vcm}}
op
print v(sum) v(ota_out) v(vcm)

* island of tick 7: every hold gate and the feedback reset open
alter vlevel dc = 0
alter vhold dc = 0
alter @rground[resistance] = 1e-3
alter vground ac = 1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
print real(v(sum)) imag(v(sum))
alter vground ac = 0
alter isum ac = 1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
print real(v(sum)) imag(v(sum))
{prints}
.endc
.end
"""


def printed_values(text, name):
    """Every value that ngspice printed for a vector, in order."""
    pattern = re.compile(r"^" + re.escape(name) + r"\s*=\s*(\S+)\s*$", re.M | re.I)
    values = []
    for raw in pattern.findall(text):
        try:
            value = float(raw)
        except ValueError:
            raise StageError(f"{name} printed as {raw!r}") from None
        if not math.isfinite(value):
            raise StageError(f"{name} printed as {raw!r}")
        values.append(value)
    return values


def loop_figures(text, run):
    sums, outs, vcms = (printed_values(text, f"v({node})") for node in ("sum", "ota_out", "vcm"))
    if len(sums) != 2 or len(outs) != 2 or len(vcms) != 2:
        raise StageError(f"loop deck printed {len(sums)} v(sum), {len(outs)} v(ota_out), {len(vcms)} v(vcm), expected 2")
    low_x, high_x = (sums[index] - vcms[index] for index in range(2))
    low_y, high_y = (outs[index] - vcms[index] for index in range(2))
    if high_x == low_x:
        raise StageError("the summing node did not move between the two output levels")
    gain = -(high_y - low_y) / (high_x - low_x)
    if not gain > 0:
        raise StageError(f"loop gain {gain:g} is not positive")
    offset = low_x + low_y / gain

    real, imaginary = printed_values(text, "real(v(sum))"), printed_values(text, "imag(v(sum))")
    if len(real) != 2 or len(imaginary) != 2:
        raise StageError("loop deck printed no two ac results of v(sum)")
    ratio = complex(real[0], imaginary[0])
    response = complex(real[1], imaginary[1])
    if response == 0:
        raise StageError("no ac response on the summing node")
    island = (1 / response).imag / (2 * math.pi * AC_FREQUENCY)
    coupling = abs(ratio) * island
    return {
        "gain": gain, "offset_v": offset, "island_f": island, "coupling_f": coupling,
        "parasitic_f": island - coupling, "levels": (low_y + run["vcm"], high_y + run["vcm"]),
    }


def read_waves(path, count):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                rows.append([float(field) for field in fields])
    if not rows:
        raise StageError("the transient wrote no waveform")
    if any(len(row) != 2 * count for row in rows):
        raise StageError(f"{path}: expected {2 * count} columns")
    time_axis = [row[0] for row in rows]
    return time_axis, {probe: [row[2 * index + 1] for row in rows] for index, probe in enumerate(PROBES)}


def value_at(time_axis, series, when):
    for index in range(1, len(time_axis)):
        if time_axis[index] >= when:
            t0, t1 = time_axis[index - 1], time_axis[index]
            share = (when - t0) / (t1 - t0) if t1 > t0 else 0.0
            return series[index - 1] + share * (series[index] - series[index - 1])
    raise StageError(f"no waveform at {when:.4e} s")


def transient_figures(time_axis, waves, loop, unit_c, run):
    """Charge left at each opening, the held outputs and the settling of the hold step, per half."""
    coupling, parasitic = loop["coupling_f"], loop["parasitic_f"]
    halves = {}
    for half, name in enumerate(HALVES):
        level = run["vref1"] if name == "vref1" else run["vcm"]

        def at(probe, tick, extra=0.0):
            return value_at(time_axis, waves[probe], end_of(half, tick) + extra)

        sum_before, out_before = at("sum", 6), at("ota_out", 6)
        sum_after, out_after = at("sum", 7), at("ota_out", 7)
        reset_injection = (parasitic * (sum_after - sum_before)
                           + coupling * ((sum_after - out_after) - (sum_before - out_before)))
        top_after, bottom_after = at("xarray.top0", 7), at("xarray.bottom0", 7)
        top_injection = unit_c * ((top_after - bottom_after) - (run["vcm"] - level))

        # the reference switch opens as the hold gate closes, and the bottom plate floats
        bottom_injection = unit_c * (at("xarray.bottom0", 8) - level)

        # charge that the island's capacitors hold at the sample beyond what the openings left,
        # mostly the closing hold gate's channel
        sum_held, out_held, bottom_held = at("sum", 15), at("ota_out", 15), at("xarray.bottom0", 15)
        hold_injection = (parasitic * (sum_held - sum_after)
                          + coupling * ((sum_held - out_held) - (sum_after - out_after))
                          + unit_c * ((sum_held - bottom_held) - (top_after - bottom_after)))

        transfer = tick_start(half_tick(half, 9))
        final = at("pin", 15)
        tau, fitted = None, None
        for window in SETTLE_WINDOWS:
            early, late = (value_at(time_axis, waves["pin"], transfer + offset) - final for offset in window)
            if early * late > 0 and abs(early) > abs(late):
                tau, fitted = (window[1] - window[0]) / math.log(early / late), window
                break
        halves[name] = {
            "level_v": level, "reset_level_v": out_before, "reset_injection_c": reset_injection,
            "top_injection_c": top_injection, "hold_injection_c": hold_injection,
            "bottom_injection_c": bottom_injection, "pin_v": final, "ota_out_v": at("ota_out", 15),
            "before_transfer_v": at("pin", 8), "tau_s": tau, "settle_window": fitted,
        }
    return halves


def block_figures(loop, halves, run):
    high, low = halves["vref1"], halves["vcm"]
    if high["tau_s"] is None:
        raise StageError("the hold step of the vref1 half shows no settling to fit")
    buffer_gain = (high["pin_v"] - low["pin_v"]) / (high["ota_out_v"] - low["ota_out_v"])
    buffer_offset = low["pin_v"] - run["vcm"] - buffer_gain * (low["ota_out_v"] - run["vcm"])
    return {
        "gain": loop["gain"], "offset_v": loop["offset_v"], "parasitic_f": loop["parasitic_f"],
        "feedback_wiring_f": loop["feedback_wiring_f"], "top_injection_c": low["top_injection_c"],
        "reset_injection_c": low["reset_injection_c"], "hold_injection_c": low["hold_injection_c"],
        "bottom_injection_c": low["bottom_injection_c"], "additive_v": 0.0, "tau_s": high["tau_s"],
        "buffer_offset_v": buffer_offset, "buffer_gain": buffer_gain,
    }


def write_figures(path, figures, keys):
    path.write_text("".join(f"{key} {figures[key]:.12e}\n" for key in keys))


def model_testbench(run_dir):
    """The readout model's field-scan testbench, compiled in the run folder."""
    compiled = run_dir / "lifecap_readout_tb.vvp"
    sources = [ROOT / "rtl" / "lifecap_sequencer.sv", ROOT / "model" / "lifecap_readout.sv",
               ROOT / "model" / "lifecap_readout_tb.sv"]
    try:
        icarus.compile_bench(sources, "lifecap_readout_tb", compiled)
    except icarus.SimulationError as error:
        raise StageError(f"readout model testbench: {error}") from None
    return compiled


def run_model(run_dir, compiled, units_path, blocks_path, record_path, run, scans=1, noise=None, seed=None):
    """Field scans of the readout model; returns the record's rows."""
    arguments = ["vvp", "-n", str(compiled), f"+units={units_path}", f"+blocks={blocks_path}",
                 f"+record={record_path}", f"+scans={scans}", f"+vref1={run['vref1']:.9g}", f"+vcm={run['vcm']:.9g}"]
    arguments.append(f"+noise={noise}" if noise else "+noise_off")
    if seed is not None:
        arguments.append(f"+seed={seed}")
    result = subprocess.run(arguments, cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL)", output, re.M):
        raise StageError("readout model failed: " + output.strip())
    return record.read_record(record_path)


def write_units(path, capacitances, feedback):
    lines = [f"unit{unit} {value:.12e}\n" for unit, value in enumerate(capacitances)]
    path.write_text("".join(lines) + f"feedback {feedback:.12e}\n")


def additive_term(run_dir, blocks, halves, unit_c, feedback_c, run):
    """K: the transistors' pair minus the model's pair without K, both for the stage's unit."""
    compiled = model_testbench(run_dir)
    write_units(run_dir / "stage_units.txt", [unit_c] * deviations.UNITS, feedback_c)
    write_figures(run_dir / "stage_blocks_without_k.txt", blocks, BLOCK_KEYS)
    rows = run_model(run_dir, compiled, run_dir / "stage_units.txt", run_dir / "stage_blocks_without_k.txt",
                     run_dir / "stage_model_record.csv", run)
    model_high, model_low = rows[0].vout_v, rows[1].vout_v
    additive = (halves["vref1"]["pin_v"] - halves["vcm"]["pin_v"]) - (model_high - model_low)
    return additive, model_high, model_low


def measure(run, label="stage"):
    """Block runs at the run's corner; returns the block figures and what they were taken from."""
    run_dir = run["dir"]
    netlist = Path(run["netlist"]).read_text()
    units = deviations.find_units(netlist)
    feedback = deviations.find_feedback(netlist)
    kit = bench.kit_cells(netlist + (ROOT / "cells" / "lifecap_top.spice").read_text(),
                          bench.defined_subcircuits(netlist))
    cells = run_dir / f"{label}_cells.spice"
    cells.write_text(netlist + "\n" + kit)

    (run_dir / f"{label}_loop.sp").write_text(loop_deck(run, cells, units, feedback))
    loop_output, loop_cpu, _ = scan.run_ngspice(run_dir, f"{label}_loop.sp")
    unit_c, feedback_c = capacitance_pair(loop_output, units[UNIT].instance, feedback)
    loop = loop_figures(loop_output, run)
    loop["feedback_wiring_f"] = loop["coupling_f"] - feedback_c

    # the scan's tolerance, or the one LIFECAP_SCAN_TOLERANCE names for a check at half of it
    tolerance = os.environ.get("LIFECAP_SCAN_TOLERANCE", "chosen")
    if tolerance not in scan.TOLERANCES:
        raise StageError(f"LIFECAP_SCAN_TOLERANCE={tolerance}; known: {', '.join(scan.TOLERANCES)}")
    options = scan.simulator_options(tolerance)
    (run_dir / f"{label}_tran.sp").write_text(transient_deck(run, cells, units, feedback, options))
    tran_output, tran_cpu, _ = scan.run_ngspice(run_dir, f"{label}_tran.sp")
    time_axis, waves = read_waves(run_dir / "stage_waves.txt", len(PROBES))
    halves = transient_figures(time_axis, waves, loop, unit_c, run)

    blocks = block_figures(loop, halves, run)
    additive, model_high, model_low = additive_term(run_dir, blocks, halves, unit_c, feedback_c, run)
    blocks["additive_v"] = additive
    write_figures(run_dir / "model_blocks.txt", blocks, BLOCK_KEYS)
    return {
        "blocks": blocks, "loop": loop, "halves": halves, "unit_c": unit_c, "feedback_c": feedback_c,
        "model_pins": (model_high, model_low), "cpu_s": loop_cpu + tran_cpu, "options": options,
        "blocks_path": run_dir / "model_blocks.txt",
    }


def capacitance_pair(text, unit_instance, feedback_instance):
    values = {}
    for line in text.splitlines():
        if "[capacitance]" not in line.lower():
            continue
        for name, instance in (("unit", unit_instance), ("feedback", feedback_instance)):
            if capacitance.probe(instance, "xarray").lower() in line.lower():
                values[name] = float(line.split("=")[1])
    if set(values) != {"unit", "feedback"}:
        raise StageError("ngspice printed no capacitance of unit 0 and the feedback unit")
    return values["unit"], values["feedback"]


def report(result, run):
    blocks, loop, halves = result["blocks"], result["loop"], result["halves"]
    low_level, high_level = loop["levels"]
    high, low = halves["vref1"], halves["vcm"]
    coupling = result["feedback_c"] + blocks["feedback_wiring_f"]
    opening_part = -((high["top_injection_c"] + high["reset_injection_c"])
                     - (low["top_injection_c"] + low["reset_injection_c"])) / coupling
    hold_part = -(high["hold_injection_c"] - low["hold_injection_c"]) / coupling
    lines = [
        f"stage block runs at {run['corner']}, {run['vdd']:g} V, extracted array, unit {UNIT}",
        f"unit {UNIT} {result['unit_c'] * 1e12:.6f} pF, feedback unit {result['feedback_c'] * 1e12:.6f} pF (read back)",
        f"OTA in its hold loop, output held at {low_level:.4f} V and {high_level:.4f} V by the DC loop",
        f"ota_gain_vv = {blocks['gain']:.1f}",
        f"ota_gain_db = {20 * math.log10(blocks['gain']):.2f}",
        f"ota_offset_signed_mv = {blocks['offset_v'] * 1e3:+.4f}",
        f"summing node isolated as in tick 7, ac at {AC_FREQUENCY / 1e6:g} MHz",
        f"sum_parasitic_ff = {blocks['parasitic_f'] * 1e15:.3f}",
        f"feedback_wiring_signed_ff = {blocks['feedback_wiring_f'] * 1e15:+.3f}",
    ]
    for name in HALVES:
        half = halves[name]
        lines += [
            f"{name} half, bottom plate on {half['level_v']:.4f} V at the fall of reset, "
            f"OTA output {half['reset_level_v']:.4f} V in reset",
            f"top_injection_{name}_signed_fc = {half['top_injection_c'] * 1e15:+.5f}",
            f"reset_injection_{name}_signed_fc = {half['reset_injection_c'] * 1e15:+.5f}",
            f"bottom_injection_{name}_signed_fc = {half['bottom_injection_c'] * 1e15:+.5f}",
            f"hold_injection_{name}_signed_fc = {half['hold_injection_c'] * 1e15:+.5f}",
            f"held_pin_{name}_v = {half['pin_v']:.6f}",
        ]
    lines += [
        f"hold step of the vref1 half at the pin, from {high['before_transfer_v']:.4f} V to {high['pin_v']:.4f} V, "
        f"fitted {high['settle_window'][0] * 1e9:.0f} to {high['settle_window'][1] * 1e9:.0f} ns after the bottom plate "
        "returns to vcm",
        f"settling_tau_ns = {blocks['tau_s'] * 1e9:.2f}",
        f"buffer between OTA output and pin at {low['ota_out_v']:.4f} V and {high['ota_out_v']:.4f} V",
        f"buffer_gain = {blocks['buffer_gain']:.6f}",
        f"buffer_offset_signed_mv = {blocks['buffer_offset_v'] * 1e3:+.4f}",
        f"model without K, vref1 half {result['model_pins'][0]:.6f} V, vcm half {result['model_pins'][1]:.6f} V",
        f"model_vcm_half_residue_uv = {abs(result['model_pins'][1] - low['pin_v']) * 1e6:.2f}",
        f"additive term between the halves, of which {opening_part * 1e3:+.4f} mV from the openings and "
        f"{hold_part * 1e3:+.4f} mV from the charge the island gains in hold (wiring beside the unit)",
        f"additive_signed_mv = {blocks['additive_v'] * 1e3:+.4f}",
        f"additive_mv = {abs(blocks['additive_v']) * 1e3:.4f}",
        f"stage ngspice cpu time {result['cpu_s']:.1f} s, {result['options']}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        run = bench.environment()
        result = measure(run)
    except (StageError, bench.BenchError, scan.ScanError, record.RecordError, deviations.NetlistError,
            capacitance.CapacitanceError, OSError, ValueError) as error:
        print(f"stage failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result, run)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
