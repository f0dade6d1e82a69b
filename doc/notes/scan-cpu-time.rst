Field scan CPU time
===================

The field scan simulates 33 us of the whole circuit with the sequencer in d_cosim. Its matrix has
4,134 equations for about 740 MOSFETs, because every kit BSIM4 device adds five inner nodes (drain
and source resistance from the kit's default nrd and nrs, and the body network of rbodymod = 1).
A Newton iteration costs about 1.4 ms on this machine, of which the device load takes 57 %, the LU
factorisation 28 % and the solve 7 % (ngspice ``rusage all``, tt, the first 4 us of the scan).
The cost of a scan is therefore set by its number of time points and Newton iterations.

Before
------

The first scan took 536 s at reltol = 1e-4 with every node saved, and 372 s at reltol = 3e-4 and
trtol = 10 with four vectors saved (350 s in a rerun at tt, 35,081 time points). Of those time
points, 49 % lay in the first 2 ns after a rising clock edge and 27 % in the 2 ns after a falling
edge, which the sequencer does not use. A tick in which no phase moved took 40 points, and one in
which the phases switched took about 100.

The tester clock was a 1 ns analog ramp into the sequencer's input bridge. Each corner of the ramp
is a breakpoint, after which ngspice restarts at first order with a tenth of the previous step, so
the step climbed back from about 5 ps to 50 ns in twelve doublings, four times a period. Where the
bridge saw the clock cross vdd/2 also depended on the time step, which moved the held Vn of single
units by up to 14 uV between tolerances at ff (see the tolerance note).

A deck with XSPICE devices also replaces any trtol above 1 by 1 (log line ``Reducing trtol to 1
for xspice 'A' devices``), so the scan's trtol = 10 had no effect.

Trials
------

Each trial changed one thing in a throw-away copy of the scan deck of commit dfc4d25. CPU times are single runs
with another job on the machine and vary by about 10 %.

.. list-table::
   :header-rows: 1
   :widths: 46 16 16 22

   * - Deck
     - Time points
     - Transient CPU
     - Held Vn
   * - first cut, tt, 0 to 4 us
     - 5,334
     - 39 s
     -
   * - the same with the Sparse 1.3 solver
     - 5,334
     - 43 s
     - unchanged
   * - the same with ``bypass=1``
     - 5,367
     - 43 s
     -
   * - a smooth clock from a behavioural source, no breakpoints
     - 6,973
     - 75 s
     - 2,070 steps rejected
   * - digital clock into d_cosim, no analog clock
     - 2,586
     - 26 s
     -
   * - digital clock, ``method=gear``
     - 3,374
     - 41 s
     -
   * - analog clock, reltol 3e-4, ff, 0 to 8.8 us
     - 11,019
     - 105 s
     - -9.8 to +1.0 uV
   * - analog clock, reltol 1e-4, ff
     - 14,551
     - 129 s
     - within 0.1 uV
   * - digital clock, reltol 1e-3, ff
     - 3,525
     - 38 s
     - within 0.3 uV
   * - digital clock with breakpoints before its edges, reltol 1e-3, ff
     - 4,214
     - 34 s
     - within 0.6 uV

The held Vn column compares the first three units with a digital-clock run at reltol 2.5e-5.

After
-----

The scan now clocks the sequencer with digital edges (a d_source) placed where the tester's 1 ns
ramp crosses vdd/2, 0.51 ns after each tick, so both clocks give the same ticks. A flat
piecewise-linear source puts a breakpoint 10 ps before each edge, which keeps d_cosim from running
ahead of a step that is later rejected (see the note on d_cosim time reversal). A quiet tick now
takes about 10 time points at reltol 2.5e-4, against 40 before. The tester pin, the edges of
rst_n and wake, the 16 MHz clock, the sequencer's output bridges and every row are unchanged.

On the extracted array the scan runs at reltol = 1.25e-4 with the default chgtol (1e-14) and the
trtol that ngspice uses for XSPICE decks (1), which keeps the simulator's share within 5 uV at
every corner (see the tolerance note). The settings tried on the way are in the table, every row on
the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 14 14 16

   * - Corner
     - Setting
     - CPU
     - Time points
     - Rejected
     - Load
   * - ss
     - reltol 2.5e-4, chgtol 1e-14
     - 300 s
     - 26,185
     - 5,747
     - 4 to 8
   * - ss
     - reltol 5e-4, chgtol 5e-16
     - 342 s
     - 36,710
     - 8,281
     - 1 to 2
   * - tt
     - reltol 5e-4, chgtol 5e-16
     - 428 s
     - 37,103
     - 8,370
     - about 11
   * - tt
     - chosen, reltol 1.25e-4, chgtol 1e-14
     - 329 s
     - 30,548
     - 6,348
     - about 11
   * - ss
     - chosen
     - 333 s
     - 31,354
     - 6,958
     - about 11
   * - ff
     - chosen
     - 301 s
     - 29,253
     - 5,858
     - about 11

The first row is ``signoff sim signoff/lifecapmonitor.toml scan --corner ss --samples 0`` at commit
103f798, whose half run moved unit 9 by 43 uV. The second is the same command at commit 7f4b97a
with no other scan of this project running; that setting then moved unit 7 by 5.55 uV at ss on the
final drawn array. The third row is the chosen run of ``make tolerance`` at commit a68aa0c, and the
last three are the chosen runs of the tolerance note's record on the final drawn array, with eleven
simulations sharing the eight cores. Under that load the chosen setting took 301 to 333 s, and the same load raised the earlier
setting from 342 s alone to 423 to 428 s.

With the small top-plate switch (commit 27394c3), the three corners were run side by side on an
otherwise idle machine (``signoff sim signoff/lifecapmonitor.toml scan --corner tt,ss,ff
--samples 0 -j 3``): tt 337 s (30,165 time points, 6,282 rejected, 95,555 iterations), ss 331 s
(30,786, 6,748, 99,849) and ff 335 s (28,843, 5,770, 91,099). So the chosen setting misses the
5 minute target by 10 to 12 %. ngspice's ``rusage all`` of the tt run gives 3.5 ms per Newton
iteration: matrix load 186 s, factorisation 98 s, solve 24 s and truncation 12 s of the 335 s
transient. The chosen runs of ``make tolerance`` at commit fffe746, with up to eight simulations
on the machine, took 301 s (tt), 300 s (ss) and 286 s (ff) for the same time points, so the CPU
time of one scan varies by about 15 % from run to run and lies about at the target, not within it.

What stays
----------

The remaining time is spent in the ticks where the phases switch, where the kit drivers and the
sixteen tiles' gating cells move within 1 ns and the step drops to about 10 ps. Every shared phase
line reaches the gating of all sixteen tiles. The kit gating cells in the tiles (384 MOSFETs) and
the drivers in lifecap_top (166) are about three quarters of the devices, so by device count they
carry about three quarters of the load time of every iteration, idle tiles included. This was
estimated from the netlist and not measured by removing them.

The drawn core and KLU
----------------------

With the OTA, the buffer and the bias block drawn, their extracted netlists carry every finger as a
device of its own (271 transistors against 56 in the schematics), and in the first CI run of the
drawn core the fifteen scans took 543 to 695 s each with eight simulations on the machine. Joining
parallel fingers into one kit device with nf was tried on a copy of the tt deck and refused by
ngspice, because the kit's model bin follows the joined device's total width (a negative Dsub in
the buffer's tail device), so it was dropped.

The scan had run on ngspice's default sparse solver. With ``.options klu`` the same ff scan of the
drawn core took 263 s of analysis time against 347 s, over the same 28,115 time points, and no
unit's Vn moved by more than 1 nV (the record's last digit). The first 4 us of the tt scan took
23.9 s with KLU, 42.7 s with ``.options sparse`` and 47.2 s with neither. The scan, the stage, the
droop and wake-up testbenches, the OTA and buffer stability testbenches and the array's charge
testbench now run on KLU; the noise testbench keeps the sparse solver, which .noise needs.

In the CI run of commit 514a8ce on eight cores (KLU, the drawn core, the 6-tick wake count) the
fifteen scans took 242 to 320 s each with the machine full: the nominal tt, ss and ff scans 309,
320 and 304 s, twelve of the fifteen within the 5 minute target. In the run of the same commit on
two cores, with other simulations on the other six cores, the same scans took 318 to 501 s for the
same time points, and the chosen runs of ``make tolerance`` beside that run took 410 to 488 s
(doc/notes/scan-tolerance.rst). The CPU time of the same run moves by more than the distance to
the target with what else the machine runs, so the target is not shown at every corner and stays
in signoff/pending.

The CI runs of commit 6b25cb8 ran the same scan decks. On eight cores the fifteen scans took 385
to 456 s each, and on two cores of an otherwise idle machine 276 to 388 s (nominal tt, ss and ff
340, 348 and 342 s), so on that day the target was missed even with one scan a core.
