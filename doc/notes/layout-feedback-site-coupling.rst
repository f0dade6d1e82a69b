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
     - Commit 8176a70
   * - bottom to reset
     - unit 8 426 aF, the others none
     - 410.5 to 412.8 aF
   * - bottom to ref_vref1, ref_vcm, vref1
     - unit 8 411, 411 and 399 aF, the others none
     - 398.8 to 410.8 aF, spread below 0.4 aF each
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

The fix has three parts:

- The four inputs now run the whole width of every core row, as the select lines do, and the rows
  are joined by their own met2 straps beyond the others at the left edge. Every unit then has the
  same 0.41 fF to reset under its bottom plate, which moves every unit's charge alike and so
  cancels to first order in Qn/<Q>.
- A grounded met2 riser at the feedback tile's left edge, tied to both vss rails, stands between
  the reset wiring and unit 8's plate.
- Every dummy carries a reset_b riser where a unit tile has the one of its top switch, so the top
  plates of the units under the top row and under the inner dummy see it as the others do.

DRC (both decks) stays clean, LVS matches and the area is unchanged at 30524 um2
(`signoff run signoff/lifecap_array.toml --only lock,drc,lvs,pex -v` at commit 8176a70).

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

Left as it is
-------------

The feedback unit's bottom plate is the output, so units 8, 9 and 11 next to it have 1.40 to
1.42 fF from their bottom plates to out against 0.97 fF for the others. This coupling does not
reach the summing net. The bottom plate floats only during the tick where the output steps, and
sample_wide then returns it to Vcm before the charge is read. At commit 2ec57f6 units 9 and 11
read +0.00036 % and -0.00020 % at ss and -0.00050 % and +0.00058 % at tt, inside the spread of
the units with no such coupling. A grounded ring around the feedback plate does not fit, because
the capm must stay 1.34 um from unrelated met3 and the only band that is left in each channel lies
under an output line or holds the summing drop.

The bottom-to-sum coupling still spreads by 17.6 aF (2486.4 to 2503.9 aF), which is 0.0018 % at
most. Units in the right column and units under a dummy have a few aF less, and unit 11 over the
feedback tile has 7 aF more.
