Sequencer current without the kit cells' junctions
==================================================

Symptom
-------

The power testbench reads the sequencer's share of the active current as 0.0100 mA at tt. The
kit cells come from the kit's SPICE library, whose transistors carry no ad, as, pd or ps and
whose netlists hold no wiring, so the drain and source junctions and the wires inside each cell
are missing from the switched capacitance.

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

Open
----

The testbench still uses the kit's schematic cells, so its seq_current_ma is low by about a
factor of 2.3. With the extracted cells the active current at tt would be about 0.395 mA, against
1.0 mA. The driver cells in lifecap_top have the same property. Simulating the extracted kit
cells needs a cell entry for each of them in the configuration.
