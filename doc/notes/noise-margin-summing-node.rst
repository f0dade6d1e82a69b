Noise row: sampled terms at their physical value, and the margin to 200 uV
==========================================================================

Sampled terms
-------------

The noise testbench took the unit's and the island's sampled terms from .noise runs through the
tiles' MOS switches. The kit's switch models make 8 to 13 % less channel noise than kT/C at zero
Vds, so both terms read low, and the testbench's own kT/C check, which samples through a resistor,
could not see it. The sampled terms are now computed from capacitance: kT/Cn for the unit, with Cn
the capacitance of the testbench's unit-sized check capacitor at the corner, and kT (Cfb + Cp)/Cfb^2
for the island, with Cp/Cfb from the testbench's own AC run. The switch runs are printed beside them
(unit_switch_uv, island_switch_uv). On the circuit of commit ee39ee1 at ff, 85 C, this moved the
row from 204.5 uV to 210.7 uV (unit 68.3 to 74.9 uV, island 86.9 to 88.9 uV, hold 93.2 uV at both
levels).

Where the rest comes from
-------------------------

A .noise breakdown of the hold term at the pin (ff, 85 C, high level, weighted by the CDS
difference 2 sin^2(pi f 1 us)) gave 93.0 uV: the OTA's input pair 61 uV, its folding sources
43 uV, its sinks 26 uV (of which 14 uV flicker), the buffer 41 uV (input pair 34 uV, mirror 18 uV)
and the bias block 12 uV. The island term cannot fall below kT/Cfb, and the unit term is kT/Cn, so
the two sampled terms alone take 2 x (74.9^2 + 74.9^2 (1 + Cp/Cfb)) of the 200^2 uV^2 at ff.

Trials
------

Each trial edited a copy of the ff run's netlist and reran the testbench's deck. The array's
wiring cut was modelled by scaling its extracted capacitors from sum to vss.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12

   * - Change
     - Cp/Cfb
     - hold uV
     - row uV
   * - none (physical sampled terms)
     - 0.410
     - 93.2
     - 210.7
   * - OTA input pair 20/0.35 in place of 40/0.5
     - 0.355
     - 93.8
     - 209.7
   * - the same and 40 % of the array's sum-to-vss wiring
     - 0.245
     - 91.2
     - 204.5
   * - the same and a 6 pF hold load in place of 4 pF
     - 0.245
     - 85.3
     - 199.3
   * - 80 % of that wiring, pair, 6 pF, OTA tail 75 uA, buffer pair 80/0.5
     - 0.324
     - 77.9
     - 195.5

So the summing node's parasitic alone cannot bring the row to 200 uV: with it cut to 0.25 pF the
row still read 204.5 uV, because the island keeps kT/Cfb and the hold term is set by the OTA and
the buffer. The hold load and the OTA's current narrow the hold noise, and the buffer's wider and
shorter input pair gives it more gm at the same current.

Fix
---

- Array: the sum bus and the sum drops leave the left dummy column and the top dummy row, which no
  unit sees (272.2 to 222.1 fF of extracted wiring on sum). Every unit's extracted couplings to
  sum, out and its neighbours are unchanged to the attofarad.
- OTA: input pair 20/0.35 (4 fingers each), tail 75 uA with 96 um folding sources, so that the
  sinks still carry 11 uA, and a 6 pF hold load (55 x 55 um). The hold loop bandwidth falls from
  8.1 to 6.9 MHz at ss (tau 23 ns against the 40 ns of the settling budget).
- Buffer: input pair 80/0.5 in place of 40/1, the same 60 uA tail.
- lifecap_top and the testbenches carry 10 fF on the sum wire between the array and the OTA.

The active current rises by the OTA's 25 uA. On the drawn core the row's figures at 85 C are in
the README, with the run that made them; the configuration holds them to 200 uV as a goal.
