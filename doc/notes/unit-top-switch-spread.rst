Unit error spread from the top-plate switch
===========================================

Failure
-------

On the drawn array, the field scan's unit_error row missed at ss with mismatch sample 4:
0.022875 % against 0.02 % (unit 14), while the nominal corners read 0.0023 to 0.0034 % and the
other eleven mismatch samples passed. The run was repeated alone
(``signoff sim signoff/lifecapmonitor.toml scan --corner ss --samples 4 -j 5``, commit 3c3289a)
and gave the same figure, so it is not the simulator's.

In that run each unit's Vcm half (its offset) moved by up to 157 uV from the nominal run, and a
part of that offset, different from unit to unit, did not cancel in the CDS pair: unit 5 read
-157 uV in its Vcm half and +47 uV of error, unit 14 -121 uV and +69 uV.

Where the spread comes from
---------------------------

The array's own testbench (``python3 -m lifecap.array_charge``, summing net held at Vcm by the
ideal meter) run with the ss mismatch sample 4 header on the extracted array shows the same
spread (worst 0.0205 %), so the cause lies in the tiles and not in the amplifier. The runs below
use that header and copies of the extracted netlist edited by scripts that were not kept in the
project. For the "only" rows, every array device outside the named group was switched to a copy
of its kit model with the mismatch term set to zero, so only that group carries mismatch. The
figures are each unit's charge against its read-back capacitance at ss, over the 16 units.

.. list-table::
   :header-rows: 1

   * - Run (ss, mismatch seed 4, extracted array of 3c3289a)
     - Worst
     - Spread (sigma)
   * - all devices with mismatch
     - 0.0205 %
     - 0.0074 %
   * - only the top-plate switches
     - 0.0017 %
     - 0.0007 %
   * - only the hold switches
     - 0.0006 %
     - 0.0003 %
   * - only the reference-line switches
     - 0.0086 %
     - 0.0039 %
   * - only the bottom-to-Vcm switches
     - 0.0005 %
     - 0.0003 %
   * - only the gating cells of the top-plate switch
     - 0.0126 %
     - 0.0059 %
   * - only the gating cells of hold, reference and bottom switches (three runs)
     - 0.0005 to 0.0006 %
     - 0.0003 %
   * - no mismatch
     - 0.0006 %
     - 0.0003 %

So the spread comes from the moment the top plate is isolated (tick 7): the timing and edge of
its gating cells, and the reference switch that holds the bottom plate at that moment. A probe
of the nominal ss run showed why. As the top-plate pfet (5 um) opens it kicks the top plate by
15 mV (Vref1 half) to 31 mV (Vcm half), and the bottom plate follows, because the reference switch
holds it only through a few kilohms (5 ns with the 1.1 pF). The reference switch passes 1.2 V
better than 0.9 V, so the kick and the charge it leaves on the isolated top plate differ between
the halves: the top plate froze 0.85 mV above Vcm in the Vref1 half and 0.98 mV in the Vcm half
(145 aC apart). The difference is the same for all units at a nominal corner and drops out of
the ratio; with mismatch, each unit's gating edge and reference switch move it, by about 25 aC
(0.0075 %) from unit to unit.

Two other causes were tried and ruled out on the same draw: the feedback reset opening 10 or
20 ns after the top plate (ideal delay on the T-switch gates) left the figure at 0.0206 % and
0.0210 %, and the top-plate nfet with its gate tied off left it at 0.0197 %.

Fix
---

The kick scales with the size of the top-plate switch, so the switch was made small: pfet 1 um
(was 5 um), nfet 0.42 um (was 1 um), in the tile's netlist and in the layout script. Its
resistance at ss, 1.62 V, -40 C and 0.9 V is 26 kohm (5.2 kohm before, from an operating point
of the kit model); with the 1.1 pF unit that is 29 ns, 13 time constants in the six reset ticks.

.. list-table::
   :header-rows: 1

   * - Top-plate switch (same draw as above)
     - Worst
     - Spread (sigma)
   * - pfet 5 um, nfet 1 um (before)
     - 0.0205 %
     - 0.0074 %
   * - pfet 2 um, nfet 1 um
     - 0.0120 %
     - 0.0045 %
   * - pfet 1 um, nfet 0.42 um (chosen)
     - 0.0076 %
     - 0.0030 %
   * - pfet 1 um, nfet 0.42 um, no mismatch
     - 0.0005 %
     - 0.0003 %

The smaller devices carry their own larger Vt mismatch in these runs (the kit scales it with
the device area).

With the small switch, the field scan at ss
(``signoff sim signoff/lifecapmonitor.toml scan --corner ss --samples 4 -j 5``, extracted array,
the tree of commit 27394c3) read 0.0024 % nominal and 0.0046 to 0.0077 % over mismatch samples
1 to 4 (sample 4: 0.0077 %, was 0.0229 %). tt and ff, and the sixteen tt samples of
``make mismatch``, are in their own records.

A probe of the array's testbench at ss without mismatch on the new extraction (a throw-away copy
of its deck that writes unit 5's plates, the tree of commit 27394c3) shows the cost and the gain.
The top plate, kicked by the bottom plate's 0.3 V step at tick 1, decays with about 31 ns and is
1.9 uV from Vcm at the end of tick 6 in the Vref1 half (0.0 uV in the Vcm half). After it opens,
the isolated top plate sits 384 uV (Vref1 half) and 415 uV (Vcm half) above Vcm, 31 uV apart,
against 132 uV apart with the 5 um switch.
