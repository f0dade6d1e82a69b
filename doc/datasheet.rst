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

Block diagram
-------------

::

   bench:  ibias 10 uA     vref1 1.2 V   vcm 0.9 V                     tester pin
              |               |            |                          1 kOhm  20 pF
        +-----+-----+   +-----+------------+------+  sum  +-----+ out +--------+ pad
        | bias      |   | array: 16 unit tiles,   |------>| OTA |---->| buffer |--[1k]--+--||--
        | mirror,pd |   | feedback unit + reset,  |<------|     |     |        |
        +-----------+   | reference line, dummies |  out  +-----+     +--------+
              ^ pd      +------------^------------+
              |                      | sel0..15, reset, sample, sample_wide, hold, ref_vref1, ref_vcm
    clk 16 MHz, rst_n, wake, tm, strobe --> lifecap_sequencer --> valid, frame, busy

.. list-table::
   :header-rows: 1

   * - Block
     - Design
   * - lifecap_array
     - 16 unit tiles and the feedback unit with its T-switch reset, the reference-line select and
       a ring of grounded dummies, drawn and extracted
   * - lifecap_ota
     - NMOS-input folded-cascode OTA with power-down switches, drawn and extracted
   * - lifecap_buffer
     - two-stage Miller unity follower driving the tester pin, drawn and extracted
   * - lifecap_bias
     - mirrors the bench current to the OTA and buffer, input branch kept on in power-down,
       drawn and extracted
   * - lifecap_sequencer
     - SystemVerilog on sky130_fd_sc_hd, routed by the stock OpenROAD flow
   * - readout model
     - real-number SystemVerilog model of the stage, for the records too long for transistor
       runs (doc/readout_model.rst)

Waveforms
---------

.. figure:: plots/scan_waveform.png

   First CDS pair of a field scan (unit 0) on the extracted core at tt, 1.8 V, 27 C, drawn by
   ``python3 -m lifecap.waveform`` (the second step of ``make plots``) from the tt scan of the
   sign-off run named under Electrical characteristics (.ci/run on commit 514a8ce). The OTA output steps by 0.3 V in the Vref1 half and stays at Vcm in the Vcm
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
     - bench bias current. It must flow through power-down for the wake-up figure to hold.
       Switched on together with wake, it leaves the first CDS pair at ss outside the 0.02 %
       error limit. It is switched off only for the power-down current row. In power-down the
       input branch stays on, so the pin and its pad stay at the operating voltage and a wake-up
       does not recharge them.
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

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - vdda, vccd
     - 1.62 to 1.98 V
     - corners tt 1.8 V, ss 1.62 V, ff 1.98 V
   * - temperature
     - -40 to 85 C
     - corners tt 27 C, ss -40 C, ff 85 C; noise, droop and power-down rows at 85 C
   * - ibias
     - 10 uA into the pin
     - on through power-down, off only for the power-down row
   * - vref1, vcm
     - 1.2 V and 0.9 V through 100 Ohm
     - every bench-fed pin carries 5 pF of pad, ESD and trace
   * - clk
     - 16 MHz, 1 ns edges
     - one tick 62.5 ns
   * - out load
     - 1 kOhm and 20 pF
     - the tester's analog pin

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

In field mode a rising wake releases pd, 6 ticks are counted for the bias to settle, the 32
halves run (unit 0 at Vref1, unit 0 at Vcm, unit 1 and so on), one idle tick follows with hold
still asserted, and the monitor powers down. In test mode each strobe runs the next half, after which the
output is held with valid high until the next strobe. Strobes are taken only while valid is high
or while the sequencer waits for its first strobe. Entering test mode and rst_n restart at unit 0,
Vref1 half, which frame marks.

The sequencer was placed and routed by the stock OpenROAD flow (``make flow``, flow/run.sh) on
sky130_fd_sc_hd at 16 MHz, timed at the kit's slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
-40 C) Liberty with a 5 % derate on cells and nets and 12.5 ns input and output budgets. In the
sign-off run named under Electrical characteristics it had no routing, antenna, placement, slew,
capacitance or fanout violation, a worst setup slack of 47.28 ns (slow corner) and a worst hold
slack of 0.106 ns (fast corner, against a flow hold margin of 0.1 ns).

Reading a record
----------------

The tester keeps one held output per half with the state of frame and of the reference select.
``lifecap.record`` accepts a record only if it holds whole scans that start at a frame, its
references alternate Vref1 and Vcm, and every Vn lies within 0.3 V ± 5 %. A record slipped by
one half gives Vn near −0.3 V and is refused, because the ratio (Vn − <V>)/<V> would otherwise
report each unit's neighbour.

Layout
------

Every analog block is drawn by a short klayout.db script of its own (``make layout``), and the
scripts share layout/devices.py for what each of them draws: MOS rows with their contacts, tap
rings and strips, the high-resistance poly resistor and the MIM.

The array (layout/lifecap_array.py) is 5 x 8 sites at a 26 um pitch. A 3 x 6 core holds the
sixteen units, the feedback unit at its centre and one inner dummy, in a ring of 22 grounded
dummies. Every unit site is the same tile: a 22.21 um cap_mim_m3_1 whose top plate is reached
through a small metal 4 patch at the edge of the capm, with its four transmission gates and their
gating from the kit's standard cells (four nand2_1, four inv_1 and the tap cells) under the bottom
plate. The feedback site holds the T-switch reset, its rest gates and the reference-line select
under its bottom plate. The dummies carry the same MIM and the same lines, with both plates on vss
and no devices. The summing bus runs on metal 5 in the channel above each row and the output line
on metal 4 in the channel beside each column, so both cross every unit the same way. The bus and
the sum drops stop short of the left dummy column and leave out the top dummy row, which no unit
sees, to keep the summing node light.

The OTA (layout/lifecap_ota.py) has its input pair in two lvt rows crossed (AABB over BBAA), a
common centroid with the tail on the outer strips and the end dummies, inside its own guard ring.
The folding sources are interdigitated three times per row with the second row crossed, the sinks
and both cascode pairs are placed about one centroid, and no dummy puts diffusion on a fold,
mirror or sink node. The 6 pF MIM sits beside the output devices with its bottom plate on vss. The
summing input is a short stub of 2.9 fF.

The buffer (layout/lifecap_buffer.py) has its input pair and its mirror interdigitated in one row
each with end dummies, the references centred in their mirror rows, and the 2 pF Miller MIM and
the zero resistor beside the output device. The follower's feedback is wired at the level above.

The bias block (layout/lifecap_bias.py) has its three bottom mirrors in one common-centroid row of
four-finger devices, the three cascodes as islands with end dummies centred over the reference,
and the drop resistor between two dummy strips.

.. figure:: plots/lifecap_array_layout.png

   The drawn array, from the built GDS (``make layout-plot``, a generated file).

.. figure:: plots/lifecap_ota_layout.png

   The drawn OTA (generated, as above).

.. figure:: plots/lifecap_buffer_layout.png

   The drawn buffer (generated, as above).

.. figure:: plots/lifecap_bias_layout.png

   The drawn bias block (generated, as above).

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - lifecap_array, 5 x 8 sites with the dummy ring
     - 30,524 um2
     - drawn layout (lifecap_array.area_um2 of signoff/lifecap_array.toml)
   * - lifecap_ota
     - 5,388 um2
     - drawn layout (lifecap_ota.area_um2 of signoff/lifecap_ota.toml)
   * - lifecap_buffer
     - 3,603 um2
     - drawn layout (lifecap_buffer.area_um2 of signoff/lifecap_buffer.toml)
   * - lifecap_bias
     - 1,284 um2
     - drawn layout (lifecap_bias.area_um2 of signoff/lifecap_bias.toml)
   * - analog core, the four blocks
     - 40,799 um2
     - sum of the four, before a top level is drawn
   * - lifecap_sequencer
     - 6,314 um2 core (7,123 um2 die, 2,900 um2 of standard cells, 325 cells with taps and
       timing buffers)
     - routed by the flow (flow.core_area_um2, flow.die_area_um2, flow.cell_area_um2)


Electrical characteristics
--------------------------

The table below is generated from the figures of the sign-off run it names. In every testbench
the array, the OTA, the buffer and the bias block are their extracted layouts (capacitance only),
and lifecap_top keeps estimated loads only for the wires between the blocks. The noise rows
are .noise estimates, because ngspice has no periodic noise analysis. The active current counts
the bias, the OTA, the buffer, the array's gating and the synthesised sequencer on the kit's
cells as extracted from their layout (its share 0.0227 mA at tt and 0.0314 mA at ff). The
sequencer as routed by the flow, with its clock tree and wiring, drew 44.6 uA in a run of the
sequencer alone at tt, which would put the active current at about 0.426 mA
(doc/notes/power-sequencer-cell-junctions.rst).

.. include:: characteristics.rst

Error budget
------------

Each term of the per-unit error budget ("lifecapmonitor architecture", section Budgets) is set
beside the figure that measures it. The block figures are printed by the model testbench at each
corner of the same sign-off run, on the extracted core. A 0.3 V step and a unit 0.5 % off the
mean convert each term to microvolts at the pin.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget
     - Measured over tt, ss, ff
     - Where it comes from
   * - finite gain
     - 1 uV
     - A = 8,961 to 10,580, so 0.5 % in Cn moves the loop factor by at most 0.2 uV
     - OTA in its loop, model testbench (carried by the model)
   * - additive term K
     - 2 mV, 11 uV equivalent
     - K = 1.13 to 1.46 mV, 5.7 to 7.3 uV equivalent
     - stage block runs at both reference levels (carried by the model; row stage_additive_term)
   * - settling
     - 5 uV
     - tau = 26.5 to 48.5 ns over the 437.5 ns of ticks 9 to 15: for one pole, a residue of at
       most 36 uV of the 0.3 V step (ss), common to the units, of which 0.5 %, 0.2 uV, differs
       for a unit 0.5 % off
     - hold step of the stage (carried by the model)
   * - coupling spread between tiles
     - 10 uV
     - 0.4 to 0.8 uV (0.00014 to 0.00025 % of charge per unit)
     - the array's own charge row on the extracted array
   * - switching asymmetry, coupling and all other unmodelled terms
     - 25 uV
     - 1.6 to 3.9 uV
     - the worst |Vn_model - Vn_transistors| over the units (row model_vn_agreement), which
       holds every term that the model does not carry
   * - simulator tolerance
     - 5 uV
     - 3.67 uV at half the tolerance, 4.45 uV with an analog tester clock
     - ``make tolerance`` at commit 514a8ce on the extracted core (doc/notes/scan-tolerance.rst)
   * - per-unit error, one CDS pair
     - 60 uV (0.02 %)
     - 7.3 to 9.0 uV without mismatch, up to 33 uV with transistor and MIM mismatch
     - scan on transistors, rows function_corners and unit_error

The readout model agrees with the transistors within 0.00027 % at tt, 0.00060 % at ss and
0.00077 % at ff on the ratio (row model_agreement, limit 0.01 %), and within 1.6, 2.0 and 3.9 uV
on Vn itself (row model_vn_agreement, limit 30 uV). The ratio cancels every term common to the
units, so only the Vn figure bounds what the model leaves out. Most of the transistors' 0.0024 to
0.0030 % without mismatch is the term K, which the model carries.

Curves
------

.. figure:: plots/unit_error.png

   Per-unit error of one CDS pair at tt, ss and ff on the extracted array, without mismatch and
   in the four mismatch samples of each corner, from the scan runs of the sign-off run named
   above (``make datasheet``, a generated file).

.. figure:: plots/noise_spectrum.png

   Output noise density at the tester pin in the hold configuration at Vcm + 0.3 V and 85 C, at
   each corner, from the noise testbench of the same run (.noise estimate, generated file).

.. figure:: plots/wakeup.png

   Wake-up after 20 us of power-down at tt, 1.8 V, 27 C, with 5 pF on the ibias pin, from the
   wake-up testbench of the same run (generated file). The first CDS pair ends 2.51 us after the
   rising wake.

.. figure:: plots/repeatability.png

   Repeatability of each unit's dCn/<C> from one CDS pair and from the mean of 64, from the
   readout model (``make averaging`` and ``make repeatability-plot``, doc/averaging.rst, a
   generated file). These figures come from the model, not from a transistor simulation.

The drawn array is shown under Layout, and the first CDS pair of a field scan under Waveforms.
