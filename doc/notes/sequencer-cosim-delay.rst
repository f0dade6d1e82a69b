d_cosim warns of an impossible output delay
===========================================

Symptom
-------

With ``delay=10p`` on the d_cosim model and 10 ps on the input bridges, every run printed
``WARNING: output scheduled with impossible delay (-2e-14) at 1.002e-11`` once, at the start of
the transient. The outputs were correct afterwards.

Cause
-----

The initial outputs of the sequencer, set by its reset at time zero, are handed to ngspice at the
first input event (10.02 ps). A 10 ps output delay counted from time zero lands before that event.

Fix
---

The d_cosim delay is 50 ps, which removes the warning. The input bridges keep 10 ps and the output
bridges 0.5 ns edges. The added 40 ps is small against the 62.5 ns tick and is the same for every
output, so it does not change the phase order.

Verification
------------

The probe deck was run again at the typical corner with no warning in its log, and the tick of
every phase edge was unchanged.
