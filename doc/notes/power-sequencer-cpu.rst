Power testbench CPU time with the sequencer on transistors
=========================================================

Symptom
-------

With the synthesised sequencer in place of its d_cosim view (191 kit cells, 2,320
MOSFETs beside the 700 of the analog blocks and the extracted array), the power testbench took
1,296 s of CPU at tt instead of 225 s, over the same 7.5 us transient and with the default
Sparse 1.3 solver. Every kit BSIM4 device brings its inner nodes, so the matrix grew about four
times, and the 53 flip-flops switch on every clock edge.

Fix
---

The deck selects the KLU solver (``.options klu``), and its active window is one CDS pair, from
the first to the third rising edge of valid, so the transient ends at 6 us. The power-down
window (1 to 2 us) is unchanged.

Verification
------------

The 8 us deck of the first cut gave the same figures with both solvers at tt, in 1,296 s with
Sparse 1.3 and 657 s with KLU (copies of the deck that signoff wrote, run with plain ngspice):

.. list-table::
   :header-rows: 1

   * - Figure
     - Sparse 1.3
     - KLU
   * - active_current_ma
     - 0.38222
     - 0.38223
   * - seq_current_ma
     - 0.0099219
     - 0.0099369
   * - pd_current_na
     - 0.0521894
     - 0.0521898

At ff the landed 6 us deck gave 0.397104 mA, 0.0184989 mA and 5.27078 nA with Sparse 1.3 in
894 s, and 0.39723 mA, 0.018624 mA and 5.2707 nA with KLU, for the same three figures. The
sequencer's share moves by 0.7 % between the solvers and the total by 0.03 %.

The landed deck took 485 s at tt and 499 s at ff
(``signoff sim signoff/lifecapmonitor.toml power --corner tt --samples 0``, and ``--corner ff``),
against 227 s and 210 s for the deck with d_cosim, all on this machine with other jobs beside
them.
