CI time over its budget
=======================

``.ci/run`` on a clean clone of commit e8bc113 took 2294 s against the 30 minute budget, with the
two sign-off configurations side by side on the eight cores and 265 minutes of user CPU.

Where the time goes
-------------------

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
-------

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
------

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
