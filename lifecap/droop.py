"""Held-output droop in test mode and the junction leakage of the held island, as a command bench.

The junctions are found by net, so the same bench runs on the schematic and on the extracted array.
"""

import sys

from lifecap import array_nets, bench, tester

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
    junctions = "\n".join(junction_lines(diffusions))
    # gmin's shunt across every junction would stand in for the leakage this testbench measures
    circuit = tester.circuit(run, cells, sequencer, options=".options gmin=1e-15\n")
    return f"""lifecap held-output droop in test mode at {run['corner']}
{circuit}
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
        cells, sequencer = tester.prepare(run, "droop", STOP_TIME)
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
