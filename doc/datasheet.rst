lifecapmonitor datasheet
========================

lifecapmonitor measures the relative deviation ΔCn/<C> of sixteen 1 pF MIM units
(sky130_fd_pr__cap_mim_m3_1, 22.21 µm square) next to a matched feedback unit. For each unit the
stage samples the bottom plate at Vref1 and then at Vcm, and moves the unit's charge onto the
feedback unit with the summing node held at virtual ground. The difference of the two held outputs
is Vn = (Cn/Cfb)(Vref1 − Vcm), about 0.3 V, and the tester computes ΔCn/<C> = (Vn − <V>)/<V>
with <V> the mean of the sixteen Vn.

Both halves of a pair switch exactly the same gates at the same ticks. Only the shared reference
line changes between them, in a gap when no top plate is on the summing node, so switch
injection, gate coupling, amplifier offset and top-plate parasitics are common to both halves and
cancel. No trim is used.

Waveforms
---------

.. figure:: plots/scan_waveform.png

   First CDS pair of a field scan (unit 0) on the extracted array at tt, 1.8 V, 27 C, drawn by
   ``python3 -m lifecap.waveform`` (the second step of ``make plots``) from the tt run of
   ``signoff sim signoff/lifecapmonitor.toml scan --corner tt,ss,ff --samples 0 -j 3`` at
   the tree of commit 27394c3. The OTA output steps by 0.3 V in the Vref1 half and stays at Vcm in the Vcm
   half. The tester reads the pin at the end of tick 15, while valid is high.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 20 52

   * - Pin
     - Direction
     - Level
     - Function
   * - vdda, vccd, vss
     - supply
     - 1.62 to 1.98 V
     - analog supply (bias, OTA, buffer), digital supply (sequencer, its drivers, tile gating),
       ground
   * - ibias
     - in
     - 10 µA into the pin
     - bench bias current, off in the power-down test. In power-down the input branch stays
       on, so the pin and its pad stay at the operating voltage and a wake-up does not
       recharge them.
   * - vref1, vcm
     - in
     - 1.2 V, 0.9 V
     - bench references, each fed through 100 Ω
   * - out
     - out
     - 0.9 to 1.25 V
     - buffered output into the tester pin (1 kΩ, 20 pF)
   * - clk, rst_n
     - in
     - 16 MHz, active low
     - sequencer clock and asynchronous reset
   * - wake, tm, strobe
     - in
     - CMOS
     - start a field scan, test mode, tester strobe (each synchronised by two flops)
   * - valid, frame, busy
     - out
     - CMOS
     - held output settled, first half of unit 0 (Vref1), scan or test mode in progress

Timing
------

One half-measurement is 16 ticks of the 16 MHz clock (1 µs), a CDS pair 2 µs and a scan of
sixteen units 32 µs.

.. list-table::
   :header-rows: 1

   * - Tick
     - 0
     - 1 to 6
     - 7
     - 8
     - 9 to 15
   * - reset
     - 0
     - 1
     - 0
     - 0
     - 0
   * - sample
     - 0
     - 1
     - 1
     - 0
     - 0
   * - sample_wide
     - 1
     - 1
     - 1
     - 1
     - 0
   * - hold
     - 0
     - 0
     - 0
     - 1
     - 1
   * - ref_vref1 or ref_vcm
     - 0
     - 1
     - 1
     - 1
     - 1
   * - valid
     - 0
     - 0
     - 0
     - 0
     - 1 in tick 15

In field mode a rising wake releases pd, 8 ticks are counted for the bias to settle, the 32
halves run (unit 0 at Vref1, unit 0 at Vcm, unit 1 and so on), one idle tick follows with hold
still asserted, and the monitor powers down. In test mode each strobe runs the next half, after which the
output is held with valid high until the next strobe. Strobes are taken only while valid is high
or while the sequencer waits for its first strobe. Entering test mode and rst_n restart at unit 0,
Vref1 half, which frame marks.

Reading a record
----------------

The tester keeps one held output per half with the state of frame and of the reference select.
``lifecap.record`` accepts a record only if it holds whole scans that start at a frame, its
references alternate Vref1 and Vcm, and every Vn lies within 0.3 V ± 5 %. A record slipped by
one half gives Vn near −0.3 V and is refused, because the ratio (Vn − <V>)/<V> would otherwise
report each unit's neighbour.

Layout
------

The array is drawn by a klayout.db script (layout/lifecap_array.py, ``make layout``) as 5 x 8
sites at a 26 um pitch. A 3 x 6 core holds the sixteen units, the feedback unit at its centre and
one inner dummy, in a ring of 22 grounded dummies. Every unit site is the same tile: a 22.21 um
cap_mim_m3_1 whose top plate is reached through a small metal 4 patch at the edge of the capm,
with its four transmission gates and their gating from the kit's standard cells (four nand2_1,
four inv_1 and the tap cells) under the bottom plate. The feedback site holds the T-switch reset,
its rest gates and the reference-line select under its bottom plate. The dummies carry the same
MIM and the same lines, with both plates on vss and no devices. The summing bus runs on metal 5 in
the channel above each row and the output line on metal 4 in the channel beside each column, so
both cross every unit the same way.

.. figure:: plots/lifecap_array_layout.png

   The drawn array, from the built GDS (``make layout-plot``, a generated file).

The area of the drawn array is given with the results in the project README. The OTA, buffer, bias
block and the sequencer are not drawn yet, so they have no area figure here.

Electrical characteristics
--------------------------

The measured figures, each with the run, corner and netlist that made it, are in the results
table of the project README. The array is simulated from its extracted layout (capacitance only)
in every testbench that contains it; the OTA, buffer and bias block are schematics with junction
areas and estimated wire loads.
