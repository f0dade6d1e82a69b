Field scan tolerance
====================

The simulator's share of a unit's error must stay within 5 uV of Vn at the worst corner.
``make tolerance`` shows it: it runs the signoff scan at ``TOLERANCE_CORNER`` (ff by default)
three times and prints the largest per-unit shift of Vn and of the read dCn/<C> against the first
run.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Run
     - Clock
     - Simulator options
   * - chosen
     - digital
     - reltol = 5e-4, vntol = 1 uV, abstol = 1 pA, chgtol = 1e-14, trtol = 1
   * - half
     - digital
     - every value of the chosen run halved, trtol = 0.5
   * - analog_clock
     - analog
     - reltol = 1e-4, otherwise as chosen, with the tester clock as a 1 ns ramp into the
       sequencer's input bridge

The half run covers the tolerance and the analog run covers the digital clock with its
breakpoints, the only other setting that saves time. The runs are kept in build/tolerance.

Record
------

``make tolerance`` at tt, commit d968809, schematic array (the drawn array is not in this commit).
The worst error of about 0.036 % is unit 0, whose first pair is disturbed by the bias block in
power-down with 5 pF on its input, and it is the same in all three runs.

.. list-table::
   :header-rows: 1
   :widths: 22 16 18 22

   * - Run
     - CPU
     - Time points
     - Worst error
   * - chosen
     - 232 s
     - 22,802
     - 0.0359 %
   * - half
     - 352 s
     - 37,204
     - 0.0359 %
   * - analog_clock
     - 495 s
     - 64,075
     - 0.0361 %

.. list-table::
   :header-rows: 1
   :widths: 22 26 22 30

   * - Against chosen
     - Largest shift of Vn
     - Mean shift of Vn
     - Largest shift of dCn/<C>
   * - half
     - 0.34 uV (unit 10)
     - -0.33 uV
     - 0.00002 % (0.06 uV)
   * - analog_clock
     - 1.47 uV (unit 4)
     - +0.27 uV
     - 0.00040 % (1.2 uV)

The chosen and half runs were also made at ss and ff with the same command and the SIGNOFF_*
variables of a signoff run folder at that corner. The largest shift of Vn was 0.17 uV at ss and
0.18 uV at ff, so tt is the worst corner and the target's default.

Why not looser
--------------

An error proportional to reltol is made in every charge transfer, because the Newton iteration
stops once the currents agree within reltol. All sixteen units transfer nearly the same charge,
so this part moves every Vn alike and cancels in dCn/<C>, while the part that differs between
units stayed within 0.6 uV in every pair of runs below. The common part is what limits the
tolerance. With a trtol above 1 (through xtrtol) it did not shrink with the tolerance but jumped
from run to run. Full scans at ss on the schematic, from a throw-away copy of the netlist with the
bias block that keeps its input branch on in power-down, gave these shifts of the mean Vn against
reltol = 1.25e-4 and trtol = 0.5:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Options
     - Mean shift
     - CPU
     - Time points
   * - reltol 1e-3, xtrtol 7
     - -3.2 uV
     - 59 s
     - 10,266
   * - reltol 5e-4, xtrtol 3
     - -14.4 uV
     - 96 s
     - 15,886
   * - reltol 5e-4, trtol 1
     - -1.1 uV
     - 127 s
     - 19,519
   * - reltol 2.5e-4, trtol 1
     - -0.2 uV
     - 167 s
     - 29,270
   * - reltol 2.5e-4, trtol 0.5
     - -1.5 uV
     - 185 s
     - 31,292

At reltol = 5e-4 and trtol = 1 the same scan at tt moved every Vn by 4.4 to 5.5 uV against its
half run, which is why the chosen reltol is 2.5e-4. The analog clock itself is not exact: at ff
and reltol 1e-4 it moved single units by up to 4.8 uV against a digital-clock scan at reltol 1e-3,
and at reltol 5e-4 by up to 14 uV against one at 2.5e-5 (first three units only), which is why its
run uses reltol 5e-5.

Extracted array
---------------

This commit simulates the schematic array. In a throw-away copy of the project with the drawn
array's extraction and the repaired bias block, the chosen and half runs at ss gave a mean shift
of Vn of -11.4 uV, and unit 9 moved by +42.6 uV because its Vcm half alone moved by -54 uV
against the other Vcm halves. That is over the budget, so ``make tolerance`` must be run again on
the extracted array at ss as well as at tt. In the same copy unit 8 read +0.046 % at ss in both
runs, +0.005 % at tt and -0.014 % at ff against the read-back of its MIM. With the analog clock at
the chosen tolerance it read +0.042 % at ss (419 s of CPU), so the digital clock is not its
cause. Units 8 and 9 carry 0.46 and 0.50 fF from their sel line to the OTA output and 1.40 fF
from their bottom plate, against 0.06 to 0.09 fF and 0.97 fF in most other tiles.
