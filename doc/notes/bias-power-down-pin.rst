Bias pin discharged in power-down
=================================

The first lifecap_bias turned its mirror off in power-down with two switches, one pulling the
bottom gates to ground and one grounding the ibias input, which also took the bench current. On
the chip the pin carries about 5 pF of pad, ESD and trace. After every wake-up the 10 uA bench
current first had to lift that capacitance from ground to the pin's operating voltage (0.96 V at
tt) before the output mirrors gave the OTA and buffer their current. No testbench had the pad on
the pin, so the wake-up row read 2.63 us. With 5 pF added on ibias, the first CDS pair missed its
test-mode repeat by 112 to 117 uV at tt and ss, and the first pair within 60 uV ended 4.63 us
after the wake, against 3 us.

The input branch (the 20 kOhm drop resistor, its cascode and the diode) now stays on in
power-down and carries the bench current, so the pin stays at its operating voltage. Only the two
output mirrors are switched. Their bottom gates are a net of their own, joined to the diode's
gate by an NMOS switch that is on outside power-down and carries no DC current, and pulled to
ground in power-down. Every testbench now has 5 pF on ibias, vref1 and vcm.

The bench current now flows in power-down whenever the tester leaves it on. The power-down row
is taken with the bench bias off, as the specification sets it.

Results
-------

The figures below are from the schematic. The "before" runs used the first bias block in a copy
of commit 0d1d7c6, the "after" runs the repaired one at the same commit.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Before
     - After
   * - ibias pin at the end of 20 us of power-down, bench current on
     - tt
     - 7.9 mV
     - 955.7 mV, equal to its operating voltage
   * - first CDS pair after the wake against its test-mode repeat
     - tt
     - 114.8 uV, so no wake-up figure
     - 1.1 uV
   * - wake-up to the end of the first pair
     - tt
     - none
     - 2.626 us
   * - the same, repaired bias only
     - ss
     -
     - 2.626 us, first pair 1.2 uV off its repeat, pin at 1.009 V in power-down
   * - OTA and buffer branch currents, operating point
     - tt, ss, ff
     - 9.99 to 10.02 uA
     - 9.99 to 10.02 uA

The wake-up rows come from ``signoff sim signoff/lifecapmonitor.toml wakeup --corner tt
--samples 0`` (and ``--corner ss``), with 5 pF on every bench-fed pin. The branch currents come from one operating
point of the first and the repaired bias block side by side, each loaded by an OTA and a buffer.
