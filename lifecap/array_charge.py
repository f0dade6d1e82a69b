"""Charge that each unit of lifecap_array moves onto a summing net held at Vcm, as a command bench.

The blank pair (no unit selected) carries the feedback unit's and the wiring's charge, which is
taken out of every unit's CDS charge.
"""

import re
import sys

from lifecap import array_nets, bench

TICK = 62.5e-9
TICKS_PER_HALF = 16
LEAD_TICKS = 4
PAIRS = 1 + array_nets.UNITS
HALVES = 2 * PAIRS
EDGE = 1e-9
OUT_RISE = 100e-9
OUT_FALL = 20e-9
WINDOW_START_TICK = 6.5
WINDOW_END_LEAD = 2e-9
# a unit whose charge is this far from Cn (Vref1 - Vcm) was not measured, whatever its ratio
CHARGE_TOLERANCE = 0.05
METER_CAPACITANCE = 10e-12
METER_FILE = "array_charge_meter.txt"

PHASES = ("reset", "sample", "sample_wide", "hold", "ref_vref1", "ref_vcm")
SELECTS = tuple(f"sel{unit}" for unit in range(array_nets.UNITS))

_LINE = re.compile(r"^\s*capacitance_(\d+)\s*=\s*(\S+)\s*$")


class ChargeError(ValueError):
    pass


def half_start(half):
    return (LEAD_TICKS + TICKS_PER_HALF * half) * TICK


def high_intervals():
    """Each control's high intervals in seconds, at the sequencer's ticks."""
    intervals = {name: [] for name in SELECTS + PHASES}
    # reset is closed at the operating point, which gives the summing net its dc path
    intervals["reset"].append((0.0, half_start(0)))
    for half in range(HALVES):
        start = half_start(half)
        pair, second = divmod(half, 2)

        def ticks(first, last):
            return (start + first * TICK, start + (last + 1) * TICK)

        intervals["reset"].append(ticks(1, 6))
        intervals["sample"].append(ticks(1, 7))
        intervals["sample_wide"].append(ticks(0, 8))
        intervals["hold"].append(ticks(8, 15))
        intervals["ref_vcm" if second else "ref_vref1"].append(ticks(1, 15))
        if pair > 0:
            intervals[f"sel{pair - 1}"].append(ticks(0, 15))
    return {name: _merged(spans) for name, spans in intervals.items()}


def _merged(spans):
    merged = []
    for begin, end in sorted(spans):
        if merged and abs(begin - merged[-1][1]) < 1e-15:
            merged[-1] = (merged[-1][0], end)
        else:
            merged.append((begin, end))
    return merged


def pulse_pwl(spans, high):
    points = [(0.0, 0.0)]
    for begin, end in spans:
        if begin == 0.0:
            points = [(0.0, high)]
        else:
            points += [(begin, 0.0), (begin + EDGE, high)]
        points += [(end, high), (end + EDGE, 0.0)]
    return _pwl(points)


def out_pwl(vcm, vref1):
    """The output line: up by Vref1 - Vcm at tick 9 of each Vref1 half, back at the next reset."""
    points = [(0.0, vcm)]
    for half in range(0, HALVES, 2):
        rise = half_start(half) + 9 * TICK
        fall = half_start(half + 1) + 1 * TICK
        points += [(rise, vcm), (rise + OUT_RISE, vref1), (fall, vref1), (fall + OUT_FALL, vcm)]
    return _pwl(points)


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def stop_time():
    return half_start(HALVES)


def windows():
    return [(half_start(half) + WINDOW_START_TICK * TICK, half_start(half + 1) - WINDOW_END_LEAD)
            for half in range(HALVES)]


def deck_text(run, cells, units):
    intervals = high_intervals()
    sources = [f"v{name} {name}_source 0 {pulse_pwl(intervals[name], run['vdd'])}" for name in SELECTS + PHASES]
    drivers = [f"x{name}_buf {name}_source 0 0 vccd vccd {name} sky130_fd_sc_hd__buf_2" for name in SELECTS]
    drivers += [f"x{name}_buf {name}_source 0 0 vccd vccd {name} sky130_fd_sc_hd__buf_4" for name in PHASES]
    measures = []
    for unit, path in enumerate(units):
        measures.append(f"let capacitance_{unit} = @c.xdut.{path}.c1[capacitance]")
        measures.append(f"print capacitance_{unit}")
    newline = "\n"
    return f"""lifecap_array charge per unit at {run['corner']}
.include {run['header']}
* On the extracted array the trapezoidal rule scattered the units by 0.1 fC, and gear at reltol
* 1e-4 by 0.01 fC, two thirds of the row. At 2e-5 no unit moves by more than 0.003 fC against a
* run at half that tolerance.
.options method=gear reltol=2e-5 klu
.include {run['netlist']}
.include {cells}

* supplies and references, with pad, esd and trace on the bench-fed pins
vccd vccd 0 {{vdd}}
vref1_source vref1_bench 0 {{vref1}}
rvref1 vref1_bench vref1 100
cvref1_pad vref1 0 5p
vcm_source vcm_bench 0 {{vcm}}
rvcm vcm_bench vcm 100
cvcm_pad vcm 0 5p

* charge meter: an ideal integrator holds the summing net at vcm and keeps the charge it gives
* the net on cmeter. It is read as a node voltage, because a source current integrated after the
* run loses charge at every first-order step that follows a breakpoint. The net has its dc path
* through the feedback reset, which is closed at the operating point.
vmeter_level meter_level 0 {{vcm}}
emeter meter 0 meter_level sum 1e6
cmeter sum meter {METER_CAPACITANCE:.3e}

* output line as the amplifier moves it
vout_source out_bench 0 {out_pwl(run['vcm'], run['vref1'])}
rout out_bench out 100

* phases through the sequencer's output drivers
{newline.join(sources)}
{newline.join(drivers)}

xdut vccd 0 vcm vref1 sum out {' '.join(SELECTS)} {' '.join(PHASES)} lifecap_array

.control
set num_threads=1
set numdgt=15
save v(meter) v(sum)
tran 20n {stop_time():.6e}
set wr_singlescale
wrdata {METER_FILE} v(meter) v(sum)
{newline.join(measures)}
rusage time
.endc
.end
"""


def parse_capacitances(text):
    """Read-back capacitance of every unit, from the run's output."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped.startswith("capacitance_"):
            continue
        match = _LINE.match(stripped)
        if not match:
            raise ChargeError(f"line {number}: unreadable: {stripped}")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise ChargeError(f"line {number}: not a number: {match.group(2)}") from None
        if value != value or value in (float("inf"), float("-inf")) or value <= 0:
            raise ChargeError(f"line {number}: capacitance {index} is {match.group(2)}")
        if index >= array_nets.UNITS:
            raise ChargeError(f"line {number}: capacitance {index} out of range")
        if index in values:
            raise ChargeError(f"line {number}: capacitance {index} given twice")
        values[index] = value
    missing = [str(index) for index in range(array_nets.UNITS) if index not in values]
    if missing:
        raise ChargeError("no capacitance for " + ", ".join(missing))
    return [values[index] for index in range(array_nets.UNITS)]


def parse_meter(text):
    """Time, meter and summing-net columns of the meter file."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ChargeError(f"meter line {number}: not a number: {line.strip()}") from None
        if len(values) != 3 or any(value != value for value in values):
            raise ChargeError(f"meter line {number}: expected time, meter and sum: {line.strip()}")
        if rows and values[0] < rows[-1][0]:
            raise ChargeError(f"meter line {number}: time runs backwards")
        rows.append(values)
    if len(rows) < 2:
        raise ChargeError("the meter file holds no waveform")
    return rows


def _level_at(rows, when):
    """Charge on the meter, in C, at a time between two rows."""
    if not rows[0][0] <= when <= rows[-1][0]:
        raise ChargeError(f"the meter waveform does not reach {when:.4e} s")
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= when:
            low = middle
        else:
            high = middle
    (t0, meter0, sum0), (t1, meter1, sum1) = rows[low], rows[high]
    share = (when - t0) / (t1 - t0) if t1 > t0 else 0.0
    level0, level1 = meter0 - sum0, meter1 - sum1
    return METER_CAPACITANCE * (level0 + share * (level1 - level0))


def half_charges(rows, spans):
    """Charge that the meter gives the summing net in each window."""
    return [_level_at(rows, end) - _level_at(rows, begin) for begin, end in spans]


def unit_charges(charges):
    """Each unit's CDS charge with the blank pair's taken out."""
    cds = [charges[2 * pair] - charges[2 * pair + 1] for pair in range(PAIRS)]
    return [cds[unit + 1] - cds[0] for unit in range(array_nets.UNITS)], cds[0]


def charge_errors(charges, capacitances, step):
    """Per-unit Qn/<Q> - Cn/<C>, in %, after the check that every unit moved about Cn step."""
    units, blank = unit_charges(charges)
    for unit, (charge, capacitance) in enumerate(zip(units, capacitances)):
        expected = capacitance * step
        if abs(charge / expected - 1) > CHARGE_TOLERANCE:
            raise ChargeError(f"unit {unit} moved {charge:.4e} C where about {expected:.4e} C was expected")
    mean_charge = sum(units) / len(units)
    mean_capacitance = sum(capacitances) / len(capacitances)
    errors = [100 * (charge / mean_charge - capacitance / mean_capacitance)
              for charge, capacitance in zip(units, capacitances)]
    return errors, units, blank


def worst(errors):
    unit = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return unit, abs(errors[unit])


def report(charges, capacitances, step):
    errors, units, blank = charge_errors(charges, capacitances, step)
    unit, error = worst(errors)
    mean_charge = sum(units) / len(units)
    mean_capacitance = sum(capacitances) / len(capacitances)
    lines = [f"unit {index}: charge {1e15 * charge:.6f} fC, capacitance {1e15 * capacitance:.6f} fF, "
             f"error {errors[index]:+.6f} %"
             for index, (charge, capacitance) in enumerate(zip(units, capacitances))]
    lines += [
        f"blank_pair_charge_fc = {1e15 * abs(blank):.6f}",
        f"unit_charge_mean_fc = {1e15 * mean_charge:.6f}",
        f"charge_gain = {mean_charge / (mean_capacitance * step):.8f}",
        f"worst_unit = {unit}",
        f"charge_error_pct = {error:.6f}",
    ]
    return "\n".join(lines)


def main():
    try:
        run = bench.environment()
        netlist_text = open(run["netlist"]).read()
        units = array_nets.unit_capacitors(netlist_text)
        cells = run["dir"] / "array_charge_cells.spice"
        used = "sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4"
        cells.write_text(bench.kit_cells(used, bench.defined_subcircuits(netlist_text)) or "* no cells missing\n")
        (run["dir"] / "array_charge.sp").write_text(deck_text(run, cells, units))
        output = bench.run_ngspice(run["dir"], "array_charge.sp")
        capacitances = parse_capacitances(output)
        charges = half_charges(parse_meter((run["dir"] / METER_FILE).read_text()), windows())
        print(report(charges, capacitances, run["vref1"] - run["vcm"]))
        print(bench.cpu_line(output))
    except (bench.BenchError, array_nets.NetlistError, ChargeError, OSError) as error:
        print(f"array_charge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
