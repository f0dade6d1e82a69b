Sequencer testbenches
=====================

The sequencer is verified in Icarus by two command testbenches, ``sequencer`` and
``sequencer_reset``, which signoff runs once without corners because no process corner bears on
RTL. Each compiles the sources of the project folder it is started in, so a planted fault's copy
is what it simulates. A failed check is counted in the figure, while a run that cannot be made
or read (a compile error, a missing file, an unparsed line, the cycle limit) exits non-zero and
gives no figure.

Testbench around the readout model
----------------------------------

The RTL drives the readout model (``model/lifecap_readout.sv``) with its noise off, at
Vref1 = 1.2 V and Vcm = 0.9 V, with the sixteen units at the scrambled deviations of
``lifecap/deviations.py`` and the feedback unit at the nominal 22.21 um square. The outputs are
compared on the falling clock edge with the tick table of the architecture (Timing), in each
cycle of the cases below. The invariants below are checked in every cycle after the first reset:

- no output is unknown
- sel is one-hot or zero, and zero while pd is high
- ref_vref1 and ref_vcm are never high together
- valid is never high without hold
- busy, valid and frame are low while pd is high

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - What is checked
   * - reset: power-down at rest
     - rst_n gives pd and the resting phases 1 ns after its fall, with no unknown output.
   * - field scan
     - pd is released 3 cycles after wake, the wake count lasts 6 ticks, the 32 halves run in
       order (unit 0 Vref1, unit 0 Vcm, unit 1 ...) with valid in tick 15 only and frame on
       half 0, one idle tick with hold open precedes pd, and a wake held high starts no second
       scan. The scan is written as a tester record.
   * - field scan from a short wake pulse
     - A one-cycle wake pulse starts a whole scan. A strobe in half 4 changes nothing.
   * - test mode single step
     - Each strobe runs exactly one half, after which hold and valid stay high and the output
       stays within 60 uV of its value at the end of tick 15. The 33rd strobe wraps to unit 0
       with frame. The 32 halves are written as a tester record.
   * - strobe during a half
     - Strobes in tick 4 and in ticks 14 to 15 of a half are dropped.
   * - bouncing strobe
     - Two strobe edges 188 ns or 125 ns apart advance one half.
   * - test mode left from the hold
     - The idle tick follows, then power-down.
   * - strobe during the wake count
     - Strobes in ticks 1 and 6 of the wake count are dropped, and the sequencer waits for
       the next one.
   * - test mode left during a half
     - The half ends, the idle tick follows, then power-down.
   * - test mode entered mid-scan
     - The half in progress ends, and the sequencer restarts at unit 0, Vref1 half, after a
       new wake count.
   * - rst_n mid-half in test mode
     - pd is asserted at once, and the next test mode starts at unit 0, Vref1 half.
   * - rst_n mid-half in a field scan
     - pd is asserted at once, and the next scan runs whole from unit 0, Vref1 half.
   * - no unknown output after reset
     - The count of cycles with an unknown output over the whole run is zero.
   * - readout model protocol
     - The model reports no selection of two units and no reference line on both levels.
   * - field scan and test mode records
     - Each record is read back by ``lifecap/record.py`` and its worst per-unit dCn/<C>
       error against the set units is at most 0.02 %. A record that the readout refuses (a
       slipped or reordered half, a missing frame) fails.

The tester's sample is taken as on the bench: frame and the reference line in tick 15, the pin
1 ps before the edge that ends tick 15. The stage figures handed to the model are set at the
limits of the budgets, with offsets and injection that CDS must remove, so that two halves
switched differently would show in the record.

.. list-table::
   :header-rows: 1

   * - Stage figure
     - Value
   * - OTA gain
     - 2000 (66 dB)
   * - OTA offset
     - 2 mV
   * - summing node parasitic
     - 0.3 pF
   * - wiring beside the feedback unit
     - 2 fF
   * - injection at the top-plate and feedback reset openings
     - 0.4 fC and -0.3 fC
   * - additive term K
     - 2 mV
   * - settling time constant
     - 40 ns
   * - buffer offset and gain
     - 1 mV, 0.999

Reset test
----------

The reset test runs one stimulus on the RTL and on the netlist that the project's yosys script
makes in the run folder, simulated on the kit's functional cell models with a 1 ns clock-to-Q.
Every output pin is checked at each step below, and each unknown pin is counted:

#. All inputs are unknown and the clock is stopped. rst_n falls, and the outputs are checked
   10 ns later.
#. The clock runs for 8 cycles with rst_n low and wake, tm and strobe unknown.
#. The inputs go to rest for 4 cycles, and rst_n is released between clock edges. The outputs
   are checked for 64 cycles.
#. A field scan and its power-down (600 cycles), then test mode with four strobes.
#. rst_n falls in the middle of a half while the tester leaves every input unknown, and the
   outputs are checked at once, over 8 cycles of unknown inputs, 2 at rest and 64 after release.

The figure unknown_outputs is the sum over both views, and each view's count and the number of
pins checked are printed beside it.

Planted fault
-------------

``tests/faults/sample_ends_with_reset.patch`` decodes sample over ticks 1 to 6 instead of 1 to
7, so the bottom plate is released on the same edge as the top plate. It is the
``sample_ends_with_reset`` fault entry of the sequencer_bench row.

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Figures
   * - ``signoff sim signoff/lifecapmonitor.toml sequencer``
     - failures = 0 of 16 cases. Worst unit error 0.003573 % in the field scan record and in
       the test-mode record, from the RTL and the readout model.
   * - ``signoff sim signoff/lifecapmonitor.toml sequencer_reset``
     - unknown_outputs = 0 (RTL 0, netlist 0, 22776 pins checked in each view)
   * - ``signoff sim`` of the sequencer testbench on a copy with the planted fault
     - failures = 12 (10 cases and both records, which the readout refuses)

The three runs were made on commit 7c4facf with the readout model of commit a65f6ad.
