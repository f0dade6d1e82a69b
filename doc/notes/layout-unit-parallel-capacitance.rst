Wiring capacitance in parallel with the units
=============================================

The charge that a unit moves onto the summing node is (Cn + Cp) times the bottom-plate step,
where Cp is the wiring capacitance from its bottom plate to its own top plate or to the summing
net. A Cp that every unit shares scales each deviation by C/(C + Cp), so a unit set to +0.5 %
reads 0.5 % x Cp/C low against the capacitance of its MIM. A Cp that differs between units adds
directly, and 0.2 fF is the whole 0.02 % error row.

The first extracted array had 45.4 fF from each top plate to its bottom plate beside the MIM
model, which alone would have read a 0.5 % unit about 0.022 % low. Magic counts metal 4 over metal 3
across the capm as wiring capacitance (84 aF/um2), because the capm does not shield it in the
kit's extraction rules. The top plate was drawn as a full metal 4 plate. It is now reached
through a 1.2 um metal 4 patch at the edge of the capm with a 2 x 3 via3 field.

Three smaller terms were then removed in turn:

- The plate drops and the summing drop ran 13.5 um of metal 2 under the bottom plate to the
  transmission gates at the foot of the tile. The gates now sit under the top channel and the
  drops run 2.7 um under the plate, which took the top-to-bottom term from 3.74 to 2.07 fF and
  the bottom-to-sum term from 3.69 to 3.00 fF.
- The summing strip on metal 5 crossed every bottom plate. The summing bus now runs along the
  top channels and the output line on metal 4 down the right channels, both about 1 um from the
  nearest plate edge, and bottom to sum fell to 2.49 fF.
- Select risers of different length in each column changed the fringe of the plate drops beside
  them by 0.012 fF per column. Every riser now runs to the last select line. The feedback unit's
  top plate reached the bus through its own patch below unit 11, which gave that unit 0.045 fF
  more bottom-to-sum coupling; it now joins the summing drop that every tile has.

With the layout of commit 9772a8b, `signoff extract signoff/lifecap_array.toml lifecap_array`
gives the following per unit.

.. list-table::
   :header-rows: 1

   * - Coupling
     - Value
     - Spread over the 16 units
   * - top to bottom, beside the MIM
     - 1.672 fF
     - below 0.0001 fF
   * - bottom to sum
     - 2.486 to 2.504 fF
     - 0.018 fF
   * - top to out
     - 0.025 fF
     - 0.0003 fF

The shared part, 4.19 fF, reads a 0.5 % unit 0.0021 % low, and the spread is 0.0018 %.
