Readout model
=============

The readout model (model/lifecap_readout.sv) is a real-number SystemVerilog model of the
switched-capacitor stage, the buffer and the tester pin. It runs in Icarus Verilog
(``iverilog -g2012``) and is driven by exactly the outputs of lifecap_sequencer and the two
reference levels, so the same module serves the model testbench, the sequencer's testbench and
the records. Its block figures come from transistor runs of the stage at the corner, and its
capacitances from the units' read-back values, both named by plusargs.

Charge balance
--------------

The model solves one charge balance at each phase edge. The summing island holds the summing
node, with Cp to ground and the feedback unit plus its wiring (Cfb) to the OTA output, and, once
hold has closed, the selected unit Cn to its bottom plate. The OTA in its loop sets
v(sum) = Vcm + Vos - (v(ota_out) - Vcm)/A, and the pin follows the OTA output through the
buffer's gain and offset.

.. list-table::
   :header-rows: 1

   * - Edge
     - Charge
   * - rise of reset
     - feedback unit shorted, output at Vcm + Vos A/(1 + A)
   * - fall of reset (tick 7), with sample high
     - unit: Cn (Vcm - Vref) + top-plate injection + kT/C draw; summing node: Cp times the reset level + reset injection + kT/(Cfb + Cp) draw
   * - rise of hold (tick 8)
     - island = unit + summing node + hold charge, bottom plate at Vref plus its kick at the fall of sample
   * - fall of sample_wide (tick 9)
     - bottom plate to Vcm; the output settles to the new balance with time constant tau, plus K in a Vref1 half and the hold noise draw
   * - fall of hold
     - output frozen where the settling left it
   * - pd
     - output at 0 V

The output settles on a grid of settle_step_ns from the fall of sample_wide. The default, a
quarter tick, puts a grid point on the end of tick 15, where the tester takes the pin, also in
the last half, where hold stays high for the idle tick.

Ports and plusargs
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - pd, sel[15:0], reset, sample, sample_wide, hold, ref_vref1, ref_vcm
     - logic, in
     - the sequencer's outputs
   * - vref1, vcm
     - real, in
     - reference levels in V
   * - vout
     - real, out
     - tester pin voltage in V

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Content
   * - +units=FILE
     - unit0 to unit15 and feedback, capacitance in F, one "name value" a line
   * - +blocks=FILE
     - the block figures below, one "name value" a line
   * - +noise=FILE or +noise_off
     - exactly one of them: unit_sample_uv, island_reset_uv, hold_low_uv and hold_high_uv from the noise testbench, or no noise
   * - +seed=N
     - seed of the noise draws (default 16180)
   * - +settle_step_ns=X
     - grid of the settling output (default 15.625)

A missing, repeated, unknown or unreadable name stops the run with $fatal. A sel with more than
one unit or a reference line on both levels at an opening counts a protocol error
(readout.protocol_errors).

Block figures
-------------

The stage testbench (``python3 -m lifecap.stage``) measures unit 0 of the extracted array with
the OTA, buffer and bias block as schematics, with 5 pF on ibias, vref1 and vcm and the tester
pin's 1 kOhm and 20 pF. A static deck closes the hold loop through an inductor at output levels
of 0.9 V and 1.2 V for A and Vos, and isolates the summing node as in tick 7 for an AC drive of
the output and an AC current into the node, which give Cp and Cfb. A transient of one Vref1 half
and one Vcm half, with the sequencer's outputs as 0.5 ns ramps into the kit drivers, gives the
charges from the node voltages at the end of each tick.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Taken from
   * - gain, offset_v
     - A and Vos of the OTA in its loop
     - hold loop at 0.9 V and 1.2 V
   * - parasitic_f, feedback_wiring_f
     - Cp of the summing node, and Cfb less the feedback unit's read-back MIM
     - summing node isolated, 1 MHz
   * - top_injection_c, reset_injection_c
     - charge left on the unit and on the summing node at the fall of reset
     - Vcm half, ticks 6 and 7
   * - bottom_injection_c
     - kick of the floating bottom plate at the fall of sample, as charge on the unit
     - Vcm half, tick 8
   * - hold_injection_c
     - charge the island holds at the sample beyond what the openings left
     - Vcm half, ticks 7 and 15
   * - additive_v
     - K, the Vref1 half's pair minus the model's pair without K
     - both halves, the model run on unit 0
   * - tau_s
     - settling of the hold step at the pin
     - Vref1 half, 100 to 200 ns after the fall of sample_wide
   * - buffer_offset_v, buffer_gain
     - pin against OTA output
     - both halves, end of tick 15

The stage_additive_term row holds K within 2 mV at every corner. Most of K is the charge that
the wiring beside each unit (top to bottom plate and bottom plate to summing net, about 4 fF)
moves in the Vref1 half. The rest is the difference of the injections between the halves.

Model testbench and model row
-----------------------------

model/lifecap_readout_tb.sv wakes lifecap_sequencer for a number of field scans (+scans=N) and
writes the record that lifecap/record.py reads, frame and reference taken in tick 15 and the pin
after its end. The model testbench (``python3 -m lifecap.model``) makes its own stage runs, runs
one field scan of the scrambled units on transistors, and runs the model on the same read-back
capacitances with its noise off. model_error_pct is the worst |model - transistors| per-unit
dCn/<C>, which every term common to the units leaves unchanged, so it cannot tell a model that
lacks its gain, parasitic or K term. model_vn_error_uv is the worst |Vn_model - Vn_transistors|
over the units, which sees them, and the project row model_vn_agreement holds it within 30 uV
(0.01 % of the 0.3 V step). model_half_error_uv, printed beside it, is the worst difference of the
held output over the 32 halves, which also carries the offsets that CDS removes.
tests/test_model_vn_row.py runs the model on the block figures and the transistor scan of a tt
run of the model testbench: the full model is 1.79 uV off, a model without the island's hold
charge 1256 uV and a model with an ideal amplifier 64.4 uV.

Results
-------

The figures below come from the tree of commit defae32, with the array as its extracted layout
(capacitance only) and the OTA, buffer and bias block as schematics. The model row ran as
``signoff sim signoff/lifecapmonitor.toml model --corner C --samples 0`` at each corner. The
stage figures are those that the model testbench printed, and the stage testbench itself gave the
same K at every corner in ``make averaging`` (commit 6f39b18).

.. list-table::
   :header-rows: 1

   * - Figure (schematic, extracted array)
     - tt
     - ss
     - ff
   * - OTA gain in its loop
     - 9031 (79.1 dB)
     - 7730 (77.8 dB)
     - 8391 (78.5 dB)
   * - OTA offset
     - +3.4 uV
     - +4.2 uV
     - +2.9 uV
   * - Cp of the summing node
     - 375.7 fF
     - 380.4 fF
     - 371.0 fF
   * - feedback wiring beside the feedback unit
     - 22.17 fF
     - 22.17 fF
     - 22.18 fF
   * - top-plate injection, Vref1 and Vcm half
     - 0.547, 0.600 fC
     - 0.436, 0.466 fC
     - 0.692, 0.777 fC
   * - reset injection, Vref1 and Vcm half
     - 3.539, 3.539 fC
     - 1.506, 1.503 fC
     - 5.198, 5.199 fC
   * - hold charge, Vref1 and Vcm half
     - -5.285, -4.056 fC
     - -2.820, -1.593 fC
     - -7.755, -6.525 fC
   * - settling time constant of the hold step
     - 22.5 ns
     - 29.3 ns
     - 20.6 ns
   * - buffer gain, offset
     - 0.99987, +0.21 mV
     - 0.99984, +0.10 mV
     - 0.99984, +0.35 mV
   * - K (stage_additive_term, at most 2 mV)
     - 1.253 mV
     - 1.094 mV
     - 1.453 mV
   * - model's Vcm half against the transistors'
     - 0.58 uV
     - 0.38 uV
     - 2.21 uV
   * - transistor scan, worst error against the read-back units
     - 0.00244 %
     - 0.00241 %
     - 0.00299 %
   * - model_error_pct (model_agreement, at most 0.01 %)
     - 0.00026 %
     - 0.00050 %
     - 0.00075 %
   * - model_residue_uv (unmodelled terms, budget 25 uV)
     - 0.77 uV
     - 1.47 uV
     - 2.21 uV
   * - ngspice CPU, stage and scan
     - 39 s, 430 s
     - 39 s, 388 s
     - 33 s, 389 s

The CPU times were taken with other simulations on the machine. The units read back 0.99994 pF
at tt, 1.12443 pF at ss and 0.88240 pF at ff.

Planted fault
-------------

The model's circuit fault, bottom_strap_under_sum, is a slip in the array's layout script. Every
bottom-plate tab gets a via3 up to a metal 4 strap that fills the tile's top channel under the
summing bus, from the output line's side round the top tab to the sum drop. The strap lies under
the bus's metal 5 and beside the top tab and the sum drop on metal 4, with no capm in between, so
the coupling it adds is there in silicon as well as in the extraction. Its charge moves only in
the Vref1 half, so K grows by 0.3 V times the added coupling over Cfb.

The couplings below are sums of the capacitors between the two nets in
``signoff extract signoff/lifecap_array.toml lifecap_array``. Unit 11 has 0.12 fF more to the
summing net than the others with the fault, because the feedback tile under it has no strap.

.. list-table::
   :header-rows: 1

   * - Coupling of each unit
     - Without the fault
     - With the fault
   * - bottom<n> to sum
     - 2.495 to 2.497 fF
     - 5.824 to 5.827 fF (unit 11 5.950 fF)
   * - bottom<n> to top<n>
     - 1.628 fF
     - 2.395 fF

.. list-table::
   :header-rows: 1

   * - K (stage_additive_term, at most 2 mV)
     - tt
     - ss
     - ff
   * - without the fault
     - 1.2567 mV
     - 1.1216 mV
     - 1.4571 mV
   * - with the fault
     - 2.4663 mV
     - 2.2044 mV
     - 2.8242 mV

Each rise lies within 1 % of 0.3 V times the 4.10 fF added to unit 0 over Cfb (the unit's
read-back value and the feedback wiring). The runs were
``signoff sim signoff/lifecapmonitor.toml stage --corner CORNER --samples 0 -j 1`` on the tree of
commit 1b1062e and on a copy of it with tests/faults/bottom_strap_under_sum.patch applied by
``patch -p1`` and ``make layout``, and each took 33 to 48 s of CPU (user and sys). In that copy
``signoff run signoff/lifecap_array.toml --only drc,lvs -j 2`` passed DRC (the kit's KLayout deck
and Magic) and matched LVS. The dummies' straps are on vss, and with them Cp rose from 292.2 to
372.2 fF at tt.

An earlier fault drew metal 4 over every top plate. Magic extracts metal 4 over the capm as
coupling to the bottom plate, which the capm plate takes in silicon, so that fault tested the
extractor and was replaced. A hold gate drawn too wide was tried before it, on the tree of commit
6f39b18: the tile leaves room for the hold nfet at 1.0 um (from 0.42 um) but not for a wider pfet,
and that copy (stage code of commit 34f9099) moved Cp from 375.7 to 383.2 fF and K from 1.2533 to
1.2586 mV, because the hold gate's charge is the same in both halves.

Simulator tolerance
-------------------

The stage runs at the field scan's tolerance. At ff, the corner where the scan's simulator share
is largest, the stage at half of it (``LIFECAP_SCAN_TOLERANCE=half signoff sim
signoff/lifecapmonitor.toml stage --corner ff --samples 0``, tree of commit 6f39b18) gave K
1.4538 mV against 1.4529 mV and tau 20.89 ns against 20.64 ns. The model row's scan is the field
scan itself, whose shift at half the tolerance is in the scan tolerance note.
