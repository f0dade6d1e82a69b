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

The miss grows from a few microvolts to about 0.1 mV between 4 and 3 ticks, so 4 ticks is the
shortest count with half of the window to spare, and it is the one chosen (WAKE_END = 3 in
rtl/lifecap_sequencer.sv). The sequencer testbench counts 4 ticks, the scan's stop time and the
waveform plot follow the count, and the readout model takes its timing from the sequencer itself.
On the drawn core with the digital tester clock the wake-up testbench read 6 uV at ss. The wake-up
figures of every corner are in the README, with the run that made them.
