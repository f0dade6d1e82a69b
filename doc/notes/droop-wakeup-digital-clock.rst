Droop and wake-up testbenches on a digital clock
================================================

The droop and wake-up testbenches fed the sequencer's d_cosim view through an analog tester clock,
a 1 ns ramp into its input bridge. Each corner of the ramp is a breakpoint, after which ngspice
restarts at first order with a short step, four times a period, and the droop testbench holds the
output for 21 us in which nothing but that clock moves. Both now clock the sequencer with digital
edges where the ramp crosses vdd/2, as the field scan does (the scan CPU note), with a breakpoint
10 ps before every edge. The wake-up testbench became a command bench (lifecap/wakeup.py) to write
its clock file, and its clock starts 0.5 us before reset is released, as before.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Before
     - After
   * - droop
     - ff
     - 358 s of CPU, droop 10 uV
     - 89 s, droop 10 uV, the same 0.447 pA of island junction current
   * - wake-up
     - ss
     - about 200 s (analog clock, schematic blocks)
     - 139 s on the drawn core, 6 uV off the repeat

Race of the wake edge
---------------------

With digital clock edges the wake-up read 2.438 us at ss, one tick later than with the analog
clock (2.376 us). Its wake edge crossed vdd/2 about 0.5 ns after 20.5 us, the same instant as a
clock edge, so which tick first saw it was decided by the order of two events at one time. The
wake edge now rises 10 ns before a clock edge (20.49 us), and the figure is taken from it.
