Wake count
==========

With the 8-tick wake count the first CDS pair after a 20 us power-down missed its test-mode repeat
by 0.4 to 2.4 uV, against the 60 uV that the wake-up row allows. The count was shortened to what
the wake-up testbench shows with at least half of that window (30 uV) to spare.

Each trial rebuilt the sequencer with another WAKE_END and ran the wake-up testbench (then a deck
with an analog tester clock, on the schematic OTA, buffer and bias block and the extracted array).

.. list-table::
   :header-rows: 1

   * - Wake count
     - Corner
     - First pair off its repeat
     - wakeup_us
   * - 2 ticks
     - ss
     - 14,049 uV, no figure
     -
   * - 3 ticks
     - ss
     - 98 uV, no figure
     -
   * - 4 ticks
     - tt, ss, ff
     - 3.4, 2.6, 2.4 uV
     - 2.376
   * - 6 ticks
     - ss
     - 1.5 uV
     - 2.501
   * - 4 ticks
     - the five crossings of ``make crossings``
     - 0.1 to 4.8 uV
     - 2.3758 to 2.3761

The miss grows from a few microvolts to about 0.1 mV between 4 and 3 ticks, so 4 ticks was the
shortest count with half of the window to spare. On the drawn core with the digital tester clock
the wake-up testbench read 6 uV at ss, and 0.1 to 8.3 uV at the five crossings of ``make
crossings``.

Too short for a mismatch sample
-------------------------------

The first CI run with 4 ticks (commit 65e390c) failed the unit_error row: in the second mismatch
sample at ss, unit 0, whose pair is the first after the wake, read +0.0358 % against the 0.02 %
limit, while every other unit of that scan read within 0.0078 %. The wake-up testbench runs
without mismatch, and the cliff between 3 and 4 ticks lies a tick later in that sample. The scan
at ss with two mismatch samples was rerun with the count at 6 and at 8 ticks:

.. list-table::
   :header-rows: 1

   * - Wake count
     - ss, nominal
     - ss, sample 1
     - ss, sample 2
   * - 4 ticks (CI run)
     -
     -
     - 0.0358 %, unit 0
   * - 6 ticks
     - 0.0026 %
     - 0.0078 %
     - 0.0055 %
   * - 8 ticks
     - 0.0025 %
     - 0.0078 %
     - 0.0054 %

So the count is 6 ticks (WAKE_END = 5 in rtl/lifecap_sequencer.sv), two ticks past the cliff that
the wake-up testbench shows. The sequencer testbench counts 6 ticks, the scan's stop time and the
waveform plot follow the count, and the readout model takes its timing from the sequencer itself.
The wake-up figures of every corner are in the README, with the run that made them.

With 6 ticks, on the drawn core with the digital tester clock and KLU, the first pair missed its
repeat by 0, 5.1 and 0.8 uV at tt, ss and ff in the CI run of commit 514a8ce (wakeup_us 2.51081 at
each), and by 0.1 to 7.0 uV at the five crossings of ``make crossings`` on the same commit
(doc/crossings.rst), so half of the 60 uV window is to spare everywhere that was run.
