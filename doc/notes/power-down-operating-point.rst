Power-down current taken from a powered-up operating point
==========================================================

Symptom
-------

When the sequencer moved from d_cosim to kit-cell transistors, the power testbench's vdda
current in power-down fell from 2.12 nA to 0.052 nA at tt and from 8.80 nA to 5.27 nA at ff,
although no analog block had changed.

Cause
-----

The d_cosim output bridges start low at the operating point, before the sequencer's reset values
reach them. The old deck's operating point therefore had pd = 0, reset = 0 and ref_vcm = 0, so the
bias, OTA and buffer began powered up with the bench bias off and were switched off only when the
transient started. In the window (1 to 2 us) the analog blocks see the same pin levels in both
decks, and the solver does not move the figure (0.0521894 nA with Sparse 1.3 and 0.0521898 nA
with KLU at tt), so the old figure still held part of that switch-off. The transistor sequencer
is in reset at the operating point, so pd is high from the start and the operating point is the
settled power-down.

Fix
---

None was needed in the testbench beyond the transistor sequencer. Its log shows pd, reset and
pd_drive high (1.8 V at tt, 1.98 V at ff) in the initial transient solution, where the old log
showed all three near 0 V. The pd_current row now reads 5.27 nA at ff against 500 nA.
