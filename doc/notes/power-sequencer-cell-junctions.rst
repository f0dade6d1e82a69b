Sequencer current without the kit cells' junctions
==================================================

Symptom
-------

The power testbench read the sequencer's share of the active current as 0.0100 mA at tt. Its
kit cells came from the kit's SPICE library, whose transistors carry no ad, as, pd or ps and
whose netlists hold no wiring, so the drain and source junctions and the wires inside each cell
were missing from the switched capacitance.

Measurement
-----------

The sequencer alone was simulated at tt with the power testbench's clock, reset and wake, 10 fF
on every output and KLU, once with the kit's schematic cells and once with the same 40 cells as
extracted from the kit's layout by ``signoff extract`` (junction areas and capacitance, in a
scratch configuration outside the project):

.. list-table::
   :header-rows: 1

   * - Cells
     - Active, first to third valid
     - Under reset, 1 to 2 us
     - CPU
   * - kit schematic
     - 10.0 uA
     - 8.03 uA
     - 274 s
   * - kit layout, extracted
     - 22.7 uA
     - 19.9 uA
     - 351 s

Fix
---

``make synth`` writes a second view of the synthesised sequencer,
build/synth/lifecap_sequencer_drawn.spice, with lifecap/kit_cells.py. It extracts every kit cell
that the netlist uses from the kit's layout with ``signoff extract`` (39 cells, about 18 s), checks
that each keeps the kit's pin order, renames it out of the kit's prefix (sc_hd_extracted__dfrtp_1
for sky130_fd_sc_hd__dfrtp_1) so that signoff does not put the kit's schematic cell in its place,
and points the instances at the renamed cells. The power testbench includes this view.

Result
------

``signoff sim signoff/lifecapmonitor.toml power --corner tt`` on the tree with the fix, with the
extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - Kit schematic cells (CI run of 514a8ce)
     - Extracted kit cells
   * - active_current_ma
     - 0.391
     - 0.4037
   * - seq_current_ma
     - 0.0100
     - 0.0227
   * - pd_sequencer_current_na (under reset, clock running)
     - 7,997
     - 19,796
   * - pd_current_na (vdda)
     - 0.218
     - 0.219
   * - ngspice CPU
     - 472 s
     - 701 s

The analog figures are unchanged, since the sequencer has its own vccd source. The drivers in
lifecap_top (buf_2, buf_4, inv_2) still come from the kit's schematic netlists.

Still left out: the routed sequencer
------------------------------------

The flow synthesises the RTL again with its own script, builds a clock tree and inserts hold
buffers, so the routed sequencer is not the project's synthesised netlist. Its GDS from the CI
run of 514a8ce (flow bench, tt folder) was extracted flat by Magic with capacitance (3,130
MOSFETs, 20,402 capacitors) and simulated alone with the same stimulus as above, outside the
project:

.. list-table::
   :header-rows: 1

   * - Sequencer
     - Active, first to third valid
     - Under reset, 1 to 2 us
     - CPU
   * - synthesised netlist, extracted kit cells
     - 22.9 uA
     - 19.8 uA
     - 348 s
   * - routed by the flow, extracted with its wiring
     - 44.6 uA
     - 40.2 uA
     - 1,180 s

With the routed sequencer the active current at tt would be about 0.426 mA, against 1.0 mA.
The power testbench does not simulate it, because the flow runs inside sign-off after the
testbenches are built and the run would cost about 1,200 s of CPU at each corner. This stands in
signoff/pending as sequencer_routed_parasitics.
