Feedback site wiring seen by one unit
=====================================

The array charge row met 0.0003 to 0.0005 % on the schematic but failed on the extracted array of
layout commit c9149c2, on unit 8 each time (0.0041 % at tt, 0.044 % at ss and 0.015 % at ff).
Unit 8 sits left of the feedback site, and its tile was the only one that the feedback site's
inputs (reset, ref_vref1, ref_vcm and vref1) crossed, because their met1 lines came in from the
left edge along row 4 and stopped inside the feedback tile. Those lines ran under unit 8's bottom
plate and past the risers of its gates. The feedback tile also had its reset and reset_b risers
at its left edge, facing unit 8's plate across the channel, where a unit tile has the static
select and hold_b risers of a neighbour that is not selected.

Reset falls at the tick where the top switch opens, while the bottom plate is still on the
reference line through the tile switch. The part of the reset edge that the bottom plate has not
shed by then is sampled on the top plate and stays in that unit's charge. The ss netlist of that
run with only the 0.43 fF from unit 8's bottom plate to reset taken out read 0.0016 % on unit 8
(Array charge lost in the integral of a source current, section Tolerance on the extracted array).

The couplings were listed from `signoff extract signoff/lifecap_array.toml lifecap_array` by
summing, for each unit, the capacitors between top<n>, bottom<n> or one of its tile's gate nets
and every other net. The entries below are those to nets that move during a measurement and that
differed from unit to unit by more than a few aF.

.. list-table::
   :header-rows: 1

   * - Coupling
     - Commit c28661e (layout of c9149c2)
     - Commit 35581ab
   * - bottom to reset
     - unit 8 426 aF, the others none
     - 410.5 to 412.8 aF
   * - bottom to ref_vref1, ref_vcm, vref1
     - unit 8 411, 411 and 399 aF, the others none
     - spread below 0.4 aF each
   * - bottom to reset_b
     - 782.3 to 808.5 aF (unit 8 high)
     - 782.3 to 785.4 aF
   * - each gate net of unit 8's tile to the four inputs
     - 44 to 62 aF each, the other tiles none
     - spread below 3.7 aF
   * - bot_b to reset_b
     - 43.3 aF, unit 8 81.3 aF
     - 43.3 aF, unit 8 46.5 aF
   * - top to reset_b
     - 7.1 aF, units 4, 13, 14 and 15 none
     - 5.2 to 7.1 aF
   * - bottom to sum
     - 2486.4 to 2503.9 aF
     - 2494.5 to 2497.0 aF

The bottom-to-sum coupling adds directly to a unit's charge, so its old spread of 17.5 aF was
worth up to 0.002 %. The units of the right column and the one left of the inner dummy had 7 aF
less, because the dummy to their right has none of the hold switch's summing-side strips. The
units of the bottom core row had 3 aF less, because the dummy under each of them lacks the same
strips. Unit 11 had 7 aF more, because the feedback tile below it has no top tab between its
summing drop and that unit's plate.

The fix has five parts:

- The four inputs now run the whole width of every core row, as the select lines do, and the rows
  are joined by their own met2 straps beyond the others at the left edge. Every unit then has the
  same 0.41 fF to reset under its bottom plate, which moves every unit's charge alike and so
  cancels to first order in Qn/<Q>.
- A grounded met2 riser at the feedback tile's left edge, tied to both vss rails, stands between
  the reset wiring and unit 8's plate.
- Every dummy carries a reset_b riser where a unit tile has the one of its top switch, so the top
  plates of the units under the top row and under the inner dummy see it as the others do.
- The feedback tile has a top tab like a unit's, held at vcm.
- A dummy right of a unit or under one carries a copy of the hold switch's summing-side strips
  and riser.

The copies put 19 fF more wiring on the summing net (253 fF to 272 fF, summed from the same
extracted netlist) and the dummy risers 20 fF more on reset_b. DRC (both decks) stays clean, LVS
matches and the area is unchanged at 30524 um2
(`signoff run signoff/lifecap_array.toml --only lock,drc,lvs,pex -v` at commit 35581ab).

Array charge figures
--------------------

All figures are from the extracted array (`signoff sim signoff/lifecap_array.toml array_charge
--corner CORNER`), worst |Qn/<Q> - Cn/<C>| with the unit that gives it.

.. list-table::
   :header-rows: 1

   * - Layout
     - tt
     - ss
     - ff
   * - c9149c2
     - 0.0041 %, unit 8
     - 0.044 %, unit 8
     - 0.015 %, unit 8
   * - 2ec57f6 (inputs across every row, grounded riser)
     - 0.00072 %, unit 6
     - 0.00090 %, unit 12
     - not run
   * - 8176a70 (and the dummy reset_b risers)
     - 0.00095 %, unit 11
     - 0.0015 %, unit 11
     - 0.0019 %, unit 11
   * - 35581ab (and the top tab and summing-side copies)
     - 0.00047 %, unit 5
     - 0.0013 %, unit 7
     - 0.00078 %, unit 12

With the layout fault of the array's configuration (unit 5's top-plate strap beside the output
line) applied to commit 35581ab, the tt run read 0.107 % on unit 5.

Between 2ec57f6 and 8176a70 only units 4, 13, 14 and 15 changed in the extracted netlist, yet
units 8 and 11 moved by 0.0012 % at ss, so single runs scatter by about 0.001 % for reasons
that the layout does not explain, most likely where the simulator's time steps fall. At 8176a70 the errors at ff followed the bottom-to-sum coupling,
from -0.0014 % on unit 2 (the lowest) to +0.0019 % on unit 11 (the highest).

Left as it is
-------------

At commit 35581ab the units of the right column still read 0.00016 to 0.00078 % low at ff, while
the others read -0.00015 to +0.00071 %. The cause is not traced. Those units have 9 aF less from
their bottom plates to hold and less coupling to the static gate risers of a right-hand
neighbour, since the dummy beside them has none.

The feedback unit's bottom plate is the output, so units 8, 9 and 11 next to it have 1.39 to
1.40 fF from their bottom plates to out against 0.97 fF for the others. This coupling does not
reach the summing net. The bottom plate floats only during the tick where the output steps, and
sample_wide then returns it to Vcm before the charge is read. At commit 2ec57f6 units 9 and 11
read -0.00020 % and +0.00036 % at ss, inside the range of the other units (-0.00090 to
+0.00065 %). A grounded ring around the feedback plate does not fit, because the capm must stay
1.34 um from unrelated met3, and the only band left in each channel lies under an output line or
holds the summing drop.
