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

With the meter, the same schematic run read 0.00013 % at reltol = 1e-4 and 0.00070 % at
reltol = 5e-5 (``signoff sim signoff/lifecap_array.toml array_charge --corner tt``, the second
from a copy of the configuration with the tighter tolerance), and the mean charge came to
1.00001 times <C> (Vref1 - Vcm). Both are well under the row's 0.005 %, and the spread between
the two tolerances bounds the simulator's share.
