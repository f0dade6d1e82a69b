d_cosim asked to go back in time by a digital clock
==================================================

Symptom
-------

With the tester clock given to the sequencer as digital edges (a d_source) in place of the
analog ramp and its input bridge, every field scan printed a few to a few tens of lines
``Error: time reversal (8.13009999e-07->8.111653146e-07) in Icarus Shim VPI!``, always at a
clock edge. The scan treats any ``Error`` line of the log as a failed run.

Cause
-----

XSPICE processes every event that falls inside the analog step it is about to try, so d_cosim
runs Icarus up to the clock edge before the analog solution at that time exists. When the analog
step is then rejected and retried shorter, d_cosim is called at an earlier time, which the
co-simulator cannot take back. With the analog clock this did not happen, because the input
bridge raises its event only after an accepted time point.

Fix
---

The scan adds a voltage source (``vclock_marks``) whose piecewise-linear waveform is flat and
has a corner 10 ps before every clock edge. The analog time lands there first, and the step that
carries the edge is then a short step after a breakpoint, which is not rejected in practice.

Verification
------------

Over an 8.8 us slice at ff, the digital clock alone gave 2 to 34 such lines depending on the
tolerance, and none with the breakpoints. Every full scan of this change was searched for the
line, and none had it. The held Vn of the first three units agreed within 1 uV with the analog
clock at reltol 1e-4.
