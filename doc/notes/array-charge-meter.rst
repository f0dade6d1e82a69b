Array charge lost in the integral of a source current
=====================================================

The first array charge testbench held the summing net at Vcm with a voltage source behind
100 Ohm and integrated that source's current over each window after the run
(``meas tran ... integ``). At tt on the schematic, where all sixteen tiles are the same, it read
0.00019 % worst at reltol = 1e-4, but 0.053 % at reltol = 5e-5, with the charge of the Vref1
halves scattered by about 0.2 fC from unit to unit. ngspice takes a first-order (backward
Euler) step after every breakpoint of the phase sources, while the measure integrates the
current by the trapezoidal rule, so each such step near an edge loses or gains part of the
charge that the current spike carries. The result depended on where the time steps fell.

The summing net is now held by an ideal integrating meter, a bench instrument outside the
array: a voltage-controlled source of gain 1e6 whose output returns to the summing net through
10 pF. The charge that the meter gives the net is read as 10 pF times the change of the voltage
across that capacitor, from a waveform written at full precision (``wrdata`` with numdgt = 15),
so the result is a difference of two states and not an integral taken after the run. The net
has its DC path through the feedback reset, which is closed at the operating point.

With the meter and the trapezoidal rule still in use (commit c9ce8f8), the same schematic run
read 0.00013 % at reltol = 1e-4 and 0.00070 % at reltol = 5e-5
(``signoff sim signoff/lifecap_array.toml array_charge --corner tt``, the second from a copy of
the configuration with the tighter tolerance), and the mean charge came to 1.00002 times
<C> (Vref1 - Vcm).

Tolerance on the extracted array
--------------------------------

The extracted array (layout commit c9149c2 merged into a throw-away copy of this branch at
commits dc5c46d to 5ed8159) needed tighter integration than the schematic. The runs below are at tt. The scatter is each unit's CDS
charge against the mean of the units, over the first ten units in the shorter runs.

.. list-table::
   :header-rows: 1

   * - Integration
     - Worst unit error
     - Scatter of the units
   * - trapezoidal, reltol 1e-4
     - 0.031 %
     - units 2 and 9 0.1 fC high, from the Vcm half's tick 9
   * - gear, reltol 1e-4
     - 0.0031 %
     - unit 9 +0.0096 fC, the others within 0.003 fC
   * - gear, reltol 5e-5
     - 0.0047 %
     - unit 8 +0.014 fC, unit 9 +0.003 fC
   * - gear, reltol 1e-4, chgtol 1e-17
     - 0.0044 %
     - unit 8 +0.013 fC, three times the time points
   * - gear, reltol 1e-5
     - 0.0041 %
     - unit 8 +0.012 fC, the others within 0.0034 fC
   * - gear, reltol 5e-6
     - 0.0043 %
     - unit 8 +0.013 fC, the others within 0.0026 fC

At reltol 1e-4 the scatter moved from unit to unit with the tolerance, so it was the
simulator's. From 1e-5 down it stays on unit 8 and moves by at most 0.0016 fC (0.0005 %), so the
testbench runs gear at reltol 1e-5 and the 0.013 fC of unit 8, next to the feedback site, is taken
as the layout's. A full run at 1e-5 took 6 min 34 s of CPU time at tt against 3 min 23 s at 1e-4.

At the final setting (commit 5ed8159) the schematic read 0.00031 % at tt, 0.00046 % at ss and
0.00044 % at ff. The extracted array of layout commit c9149c2 read 0.0041 % at tt, 0.044 % at ss
and 0.015 % at ff, each time on unit 8, which misses the row at ss and ff. A copy with the layout's
planted fault (one top-plate strap beside the output line) read 0.107 % at tt, on unit 5.

Unit 8's bottom plate is the only one with coupling to the reset line (0.43 fF in that
extraction), which falls at the tick where the top plate is isolated. The ss deck of that run,
run again by plain ngspice with only this capacitor taken out of the netlist, read 0.0016 % on
unit 8, and with the 0.4 fF to ref_vcm, ref_vref1 and vref1 taken out instead it still read
0.044 %.

Time step and tolerance for CI
------------------------------

The array's charge testbench is the longest chain of the CI run, because its layout fault reruns
it at every corner after the main run. At reltol 1e-5 and a 5 ns print step (which also caps the
time step) a run took 607 s of CPU at tt with 33,425 time points, of which 85 % lay in the five
ticks of a half where the phases switch and 14 % in quiet ticks held to 5 ns steps. The testbench
now runs at reltol 2e-5 with a 20 ns print step. At ss, the corner with the worst figure in CI, the
run took 328 s of CPU against 379 s at half that tolerance (reltol 1e-5, same step, both runs side
by side on one machine), and no unit's charge moved by more than 0.0026 fC (0.0006 % of its error
figure) between the two; the row's figure was 0.00071 % and 0.00041 %. At tt the two changes
alone took 490 s and 542 s against 607 s, moving no unit by more than 0.003 fC. The runs were
``signoff sim signoff/lifecap_array.toml array_charge --corner ss`` on commit 7069df4 with the
change uncommitted, and the same on a copy with reltol 1e-5; the tt runs were plain ngspice runs of copies of
the tt deck.

KLU
---

The charge testbench now runs on ngspice's KLU solver. At ss, the worst corner, it took 229 s of
CPU against 510 s on the default solver in the first CI run of the drawn core, and read 0.000138 %
against 0.000326 %. Against a KLU run at half the tolerance (reltol 1e-5, 283 s, 0.000436 %) no
unit moved by more than 0.00039 % of its charge, and against the default solver by no more than
0.00032 %, within the scatter recorded above and a tenth of the row's 0.005 %.
