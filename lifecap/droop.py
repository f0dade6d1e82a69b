"""Held-output droop in test mode and the junction leakage of the held island, as a command bench.

The junctions are found by net, so the same bench runs on the schematic and on the extracted array.
"""

import sys

from lifecap import array_nets, bench, scan

ISLAND = ("sum", "top0")
STOP_TIME = 24e-6


def junction_lines(diffusions):
    # ngspice reports a pmos junction current with the opposite sign to an nmos one
    lines = ["let junction_sum = 0"]
    for path, model, side, polarity in diffusions:
        sign = "+" if polarity == "n" else "-"
        lines.append(f"let junction_sum = junction_sum {sign} @m.xtop.xarray.{path}.m{model}[ib{side}]")
    return lines


def deck_text(run, cells, sequencer, diffusions):
    top = bench.ROOT / "cells" / "lifecap_top.spice"
    junctions = "\n".join(junction_lines(diffusions))
    clock_source, clock_node, sequencer_cell = scan.clock_lines("digital")
    return f"""lifecap held-output droop in test mode at {run['corner']}
.include {run['header']}
* gmin's shunt across every junction would stand in for the leakage this testbench measures
.options gmin=1e-15
.include {run['netlist']}
.include {cells}
.include {top}
.include {sequencer}

* bench supplies and references
vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
vref1_source vref1_bench 0 {{vref1}}
rvref1 vref1_bench vref1 100
vcm_source vcm_bench 0 {{vcm}}
rvcm vcm_bench vcm 100

* pad, esd and trace on every bench-fed pin
cibias_pad ibias_pin 0 5p
cvref1_pad vref1 0 5p
cvcm_pad vcm 0 5p

* tester pin
rpin pin_out pin 1k
cpin pin 0 20p

{clock_source}
* tester controls, 1 ns edges behind 50 ohm
rrst rst_source rst_n 50
rwake wake_source wake 50
rtm tm_source tm 50
rstrobe strobe_source strobe 50

xsequencer {clock_node} rst_n wake tm strobe pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm valid frame busy
+ {sequencer_cell}
xtop vdda vccd 0 ibias_pin vref1 vcm pin_out pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 reset sample sample_wide hold ref_vref1 ref_vcm lifecap_top
vmid mid 0 {{vdd/2}}

* test mode from reset, one strobe, then the held output
ibias vdda ibias_pin 10u
vrst rst_source 0 pwl(0 0 50n 0 51n {{vdd}})
vwake wake_source 0 0
vtm tm_source 0 pwl(0 0 100n 0 101n {{vdd}})
vstrobe strobe_source 0 pwl(0 0 1.5u 0 1.501u {{vdd}} 1.65u {{vdd}} 1.651u 0)

.control
set num_threads=1
save v(pin) v(valid) v(mid)
tran 10n {STOP_TIME:.6e}
meas tran held when v(valid)=v(mid) rise=1
let at_start = held + 1u
let at_end = held + 21u
meas tran pin_start find v(pin) at=$&at_start
meas tran pin_end find v(pin) at=$&at_end
let droop_uv = 1e6 * abs(pin_end - pin_start)
echo "droop_uv = $&droop_uv"

* junction currents of the held island (summing net and unit 0's top plate) at the end of the hold
{junctions}
let sum_junction_pa = 1e12 * abs(junction_sum)
echo "sum_junction_pa = $&sum_junction_pa"
echo "island_junctions = {len(diffusions)}"
rusage time
.endc
.end
"""


def main():
    try:
        run = bench.environment()
        netlist_text = open(run["netlist"]).read()
        diffusions = array_nets.diffusions_on(netlist_text, ISLAND)
        top_text = (bench.ROOT / "cells" / "lifecap_top.spice").read_text()
        cells = run["dir"] / "droop_cells.spice"
        missing = bench.kit_cells(top_text, bench.defined_subcircuits(netlist_text))
        cells.write_text(missing or "* no cells missing\n")
        sequencer = bench.sequencer_view(run["dir"])
        scan.write_clock(run["dir"], STOP_TIME)
        (run["dir"] / "droop.sp").write_text(deck_text(run, cells, sequencer, diffusions))
        output = bench.run_ngspice(run["dir"], "droop.sp")
    except (bench.BenchError, array_nets.NetlistError, OSError) as error:
        print(f"droop: {error}", file=sys.stderr)
        return 1
    figures = [line.strip() for line in output.splitlines()
               if line.strip().split(" ", 1)[0] in ("droop_uv", "sum_junction_pa", "island_junctions")]
    if len(figures) != 3:
        print("droop: the run printed " + (", ".join(figures) or "no figure"), file=sys.stderr)
        return 1
    print("\n".join(figures))
    print(bench.cpu_line(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
