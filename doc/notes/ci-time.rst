CI time and CPU
===============

CI has a 30 minute budget on eight cores, must pass within 120 minutes on two, and should take at
most 180 CPU-minutes. The first part of this note is the history on the schematic core, when the
wall time was over its budget; the section "The drawn core on eight and two cores" at the end is
the present state.

Failure on the schematic core
-----------------------------

``.ci/run`` on a clean clone of commit e8bc113 took 2294 s against the 30 minute budget, with the
two sign-off configurations side by side on the eight cores and 265 minutes of user CPU.

Where the time went
~~~~~~~~~~~~~~~~~~~

Each testbench was run once at one corner on the tree of commit 04d6f70, seven runs side by side
on the eight cores (``signoff sim CONFIG BENCH --corner C --samples 0 -j 1``), and the CPU time
of each was taken with ``/usr/bin/time``. The scan's figure is from the scan CPU note.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - CPU of one run
     - Runs in CI
   * - scan
     - tt
     - about 330 s
     - 15 (three corners, and four mismatch samples at each)
   * - array_charge
     - tt
     - 607 s
     - 3, and 3 more for the layout fault
   * - wakeup
     - tt
     - 305 s
     - 3, and 3 more for the bias fault
   * - droop
     - ff
     - 314 s
     - 1
   * - ota_stability
     - tt and tt at 1.62 V
     - 199 s for both
     - 4
   * - power
     - tt
     - 150 s
     - 2
   * - noise
     - tt
     - 20 s
     - 3
   * - buffer_stability
     - tt
     - 4 s
     - 3

The runs add up to about 11,500 s, or 1440 s on eight cores if they packed without a gap. They do
not pack, because a planted fault reruns its row at every corner only after its configuration's
main run. The array's configuration is one chain: DRC, LVS and extraction, its three charge runs,
and then the layout fault, which rebuilds and extracts the layout and runs the charge testbench at
the three corners again. With the monitor's many runs beside it on the same cores, each of those
runs took longer than alone, and that chain set the CI time. The rest of the 265 CPU minutes is
the layout checks and the slowing of every run on a machine with more runs than cores.

Changes
~~~~~~~

- The array's charge testbench runs at reltol 2e-5 with a 20 ns print step, 328 s of CPU at ss
  against 379 s at half the tolerance, shown harmless in the array charge note.
- The wake-up testbench enters test mode right after the first pair and ends after its repeat,
  at 28 µs in place of 33.1 µs, with the stimulus of the test-mode repeat shifted by exactly 32
  ticks. At tt it took 199 s of CPU in place of 305 s, with the same figures (wakeup_us 2.6259 µs
  against 2.6261 µs, first pair 1.2 µV off its repeat against 0.8 µV), and the planted bias fault
  is still caught (its first pair 99.1 µV off its repeat, no figure printed).
- ``.ci/run`` starts both configurations together, the monitor's at a lower priority
  (``nice -n 10``), so the array's chain keeps its cores and the monitor's runs fill the others.

The CI time after these changes is given in the README with the run that made it.

Result
~~~~~~

.. list-table::
   :header-rows: 1

   * - Run on a clean clone
     - CI time
     - Array configuration
     - Monitor spec
     - Monitor faults
   * - commit e8bc113, before
     - 2294 s
     - 960 s spec and 1029 s fault
     - 1939 s
     - 349 s (one fault)
   * - commit 06073dc, the logic fault's entry missing
     - 1782 s
     - 449 s spec and 407 s fault
     - 1620 s
     - 153 s (two faults)
   * - commit 56ef1a8
     - 1935 s
     - 383 s spec and 426 s fault
     - 1610 s
     - 320 s (three faults)

Both later runs contain the readout model's testbench (one more field scan a corner), the stage
testbench, the flow and the sequencer as kit-cell transistors in the power testbench (about
490 s of CPU a corner against 150 s before). The array's configuration no longer sets the CI
time. The monitor's spec check holds 15 field scans and 3 model runs of 360 to 460 s each, with the
machine full, so it cannot end much before 1600 s on eight cores, and its faults run after it.
The budget is still missed by 135 s, and it stands in signoff/pending.

In the run of 56ef1a8 the faults ran on two cores. The sequencer fault took 1 s and the layout
fault ran beside the bias fault. The bias fault's wake-up runs at tt and ss started together and
took about 160 s each, and the run at ff started when they ended and took 157 s. Those two
waves, 320 s after a 1610 s spec check, set the CI time. A wake-up testbench about half as long
would fit both waves within the budget.

The drawn core on eight and two cores
-------------------------------------

Failure
~~~~~~~

On a machine with two cores (``taskset -c 0,1``, so signoff ran two jobs a configuration) the
run of the schematic core ended SIGNOFF FAIL for lifecapmonitor after 108 minutes: the nominal
tt and ss scans, started at ``nice -n 10`` beside the array's configuration, got almost no CPU
and hit their 20 minute time-out. CI then took 200 CPU-minutes on two cores and 253 on eight
beside other work, against an aim of 180. Drawing the OTA, the buffer and the bias block made it
worse: their extracted netlists carry every finger as a device (271 transistors against 56), and
the first CI run of the drawn core (commit 65e390c, eight cores) took 2874 s and 17,821 s of user
CPU (297 CPU-minutes, ``/usr/bin/time``).

Changes
~~~~~~~

- Scheduling (``.ci/run``). With six cores or more the monitor's configuration runs on all but two
  cores and the four block configurations run one after another on the other two beside it. On a
  smaller machine every configuration runs alone on every core, one after the other, so that no
  run waits for CPU behind another. No run is started at a lower priority.
- Time-outs. A time-out only guards a hung tool, so every long testbench's ``minutes`` was raised
  to leave room for a slow machine (scan 60, model 75, power 45, flow 45, array charge 60,
  stage 30, wake-up 30, droop 30) and ``patience = 2`` was set in both configurations with long
  runs.
- Where the CPU goes. Every testbench prints the ngspice CPU of its runs in its log, and
  ``make ci-cpu`` tabulates them per testbench and per fault from a whole sign-off
  (doc/ci_cpu.rst, a generated file). ``.ci/run`` prints its own CPU (``times`` of its shell,
  which counts every process it waited for) beside its wall time.
- The droop and wake-up testbenches clock the sequencer with digital edges, as the scan does:
  droop 89 s of CPU at ff in place of 358 s, with the same 10 uV
  (doc/notes/droop-wakeup-digital-clock.rst); this was already in the run of 65e390c.
- KLU, the main change between the runs of 65e390c and 514a8ce in the table below (the others: a 6-tick wake count and
  gear in the OTA stability hold step). Every transient testbench but the noise one runs on ngspice's KLU solver
  (``.options klu``); the noise testbench keeps the sparse solver, which .noise needs. The ff scan
  took 263 s in place of 347 s over the same time points with no unit's Vn moved by more than
  1 nV (doc/notes/scan-cpu-time.rst), and the array's charge testbench at ss read within
  0.00039 % of the sparse solver's figure per unit and within 0.000138 % of a half-tolerance run
  (doc/notes/array-charge-meter.rst).

Tried and not kept:

- The scan at trtol 7 in place of 1, on the drawn core with the sparse solver: 314 s against
  482 s of CPU, but units' Vn moved by 23 to 28 uV against a 5 uV simulator budget.
- The array's charge testbench at reltol 4e-5 in place of 2e-5: about 9 % less CPU, too little to
  give up the tolerance margin that the array charge note shows.
- Joining the extracted netlists' parallel fingers into one device with nf: the kit's model bin
  follows the joined device's total width, and ngspice refused the buffer's tail device
  (doc/notes/scan-cpu-time.rst).

No row, sample, corner or fault was cut.

ngspice CPU per testbench
~~~~~~~~~~~~~~~~~~~~~~~~~

Each run's ngspice CPU as its log prints it, summed over the runs of a whole sign-off on eight
cores (``python3 -m lifecap.ci_cpu`` on the output folders of each CI run). The first column is
the first CI run of the drawn core (commit 65e390c: sparse solver, 4-tick wake count), the second
the run of commit 514a8ce (KLU, 6-tick wake count). The last two are the runs of commit 6b25cb8 on
eight cores and on two, whose testbenches are those of 514a8ce but for the power testbench, which
runs the sequencer on kit cells extracted from their layout.

.. list-table::
   :header-rows: 1

   * - Configuration, part, testbench
     - Runs
     - 65e390c (s)
     - 514a8ce (s)
     - 6b25cb8, 8 cores (s)
     - 6b25cb8, 2 cores (s)
   * - monitor spec, scan
     - 15
     - 9115
     - 4171
     - 6224
     - 4975
   * - monitor spec, model
     - 3
     - 1774
     - 886
     - 1125
     - 1117
   * - monitor spec, power
     - 2
     - 1273
     - 958
     - 1307
     - 1319
   * - monitor spec, ota_stability
     - 4
     - 470
     - 161
     - 220
     - 211
   * - monitor spec, wakeup
     - 3
     - 454
     - 188
     - 356
     - 302
   * - monitor spec, stage
     - 3
     - 163
     - 83
     - 103
     - 111
   * - monitor spec, droop
     - 1
     - 91
     - 38
     - 67
     - 54
   * - monitor spec, buffer_stability
     - 3
     - 54
     - 46
     - 62
     - 56
   * - monitor spec, noise
     - 3
     - 32
     - 25
     - 42
     - 27
   * - monitor fault bias_pulldown_on_pin, wakeup
     - 3
     - 433
     - 171
     - 293
     - 266
   * - monitor fault mim_shield_on_mirror, ota_stability
     - 3
     - 248
     - 107
     - 150
     - 160
   * - monitor fault bottom_strap_under_sum, stage
     - 3
     - 160
     - 85
     - 115
     - 120
   * - array spec, array_charge
     - 3
     - 1576
     - 613
     - 925
     - 788
   * - array fault top_strap_beside_out, array_charge
     - 3
     - 1528
     - 556
     - 929
     - 811
   * - OTA, buffer and bias rows
     - 9
     - 30
     - 30
     - 35
     - 34
   * - total
     -
     - 17,403
     - 8,119
     - 11,953
     - 10,351

In the run of 65e390c the fifteen scans took 543 to 695 s each with the machine full; in the run
of 514a8ce they took 242 to 320 s. Most of the rest of the CPU is the flow, the layout checks and
extraction, and the Icarus runs.

Result
~~~~~~

.. list-table::
   :header-rows: 1

   * - Run on a clean clone
     - Wall
     - CPU (as .ci/run prints it)
     - Verdict
     - Longest parts
   * - commit 65e390c, 8 cores, sparse solver, 4-tick wake count
     - 2874 s
     - 17,921 s (299 CPU-minutes; user and system of ``/usr/bin/time``, as the script's own line
       then printed 0)
     - SIGNOFF FAIL for lifecapmonitor, PASS for the other four
     - monitor spec and faults
   * - commit 514a8ce, 8 cores
     - 1368 s
     - 8,435 s (140 CPU-minutes)
     - SIGNOFF PASS for all five
     - monitor spec 1178 s and faults 184 s; the array's 397 s and 358 s beside it
   * - commit 514a8ce, 2 cores (``taskset -c 0,1``), with crossings and tolerance runs of the same
       commit on the other six cores
     - 6255 s (104 min)
     - 12,039 s (200 CPU-minutes)
     - SIGNOFF PASS for all five
     - monitor spec 5001 s and faults 282 s, then the array's 449 s and 475 s, the three
       blocks 59 s
   * - commit 01f128e, 2 cores, with power and sequencer simulations, the power testbench's
       crossings and the mismatch record on up to six other cores for parts of the run
     - 6321 s (105 min)
     - 12,122 s (202 CPU-minutes)
     - SIGNOFF PASS for all five
     - monitor spec and faults
   * - commit 6b25cb8, 8 cores
     - 2024 s
     - 12,358 s (205 CPU-minutes)
     - SIGNOFF PASS for all five
     - monitor spec 1703 s and faults 309 s; the array's 518 s and 524 s beside it
   * - commit 6b25cb8, 2 cores (``taskset -c 0,1``), nothing else running on the machine
     - 5660 s (94 min)
     - 10,717 s (178 CPU-minutes)
     - SIGNOFF PASS for all five
     - monitor spec 4260 s and faults 303 s, then the array's 518 s and 524 s

Every configuration passed in every run since 514a8ce, on two cores within the 120 minute limit.
The CPU of the same ngspice runs moves with the state of the machine by more than the distance to
the aims. On two cores of an otherwise idle machine the final tree took 178 CPU-minutes in 94 min
(fifteen scans 276 to 388 s). On eight cores the same tree took 205 CPU-minutes and 2024 s, with
every testbench that did not change since 514a8ce taking 1.2 to 1.9 times its CPU in the run of
514a8ce (the fifteen scans 385 to 456 s against 242 to 320 s, for the same decks). A short
sequencer deck run alone on one core took 56.4 s and, 40 minutes later, 46.7 s. So the 30 minute
budget and the 180 CPU-minute aim are met in some runs of the same decks and missed in others, and
both stand in signoff/pending with the figures of each run.
