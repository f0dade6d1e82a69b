"""The monitor as the tester sees it, for command benches that run the whole circuit in test mode:
bench supplies and references with their pads, the tester pin, the sequencer on a digital clock
and lifecap_top. Each bench adds its own stimulus and analysis."""

from lifecap import bench, scan


def prepare(run, name, stop_time, clock_start=0.0):
    """Kit cells that lifecap_top needs beside the netlist, the sequencer view and the clock files."""
    netlist_text = open(run["netlist"]).read()
    top_text = (bench.ROOT / "cells" / "lifecap_top.spice").read_text()
    cells = run["dir"] / f"{name}_cells.spice"
    cells.write_text(bench.kit_cells(top_text, bench.defined_subcircuits(netlist_text)) or "* no cells missing\n")
    sequencer = bench.sequencer_view(run["dir"])
    scan.write_clock(run["dir"], stop_time, clock_start)
    return cells, sequencer


def circuit(run, cells, sequencer, options=""):
    """Deck lines from the includes to the sequencer and lifecap_top; options follow the header."""
    top = bench.ROOT / "cells" / "lifecap_top.spice"
    clock_source, clock_node, sequencer_cell = scan.clock_lines("digital")
    return f""".include {run['header']}
.options klu
{options}.include {run['netlist']}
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
"""
