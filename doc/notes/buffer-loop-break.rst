Buffer loop gain with the inverting input inside the cell
=========================================================

The first buffer had its inverting input tied to out inside lifecap_buffer, with no port for it,
so the stability testbench could not open the loop at the inverting gate. It derived the loop gain
from the closed follower as T = H/(1 - H), with H = v(out)/v(in). That assumes both inputs of the
pair have the same gain, which is not true at high frequency because of the tail capacitance, and
it read 5 to 7 degrees high against a true break (86.6 against 80.9 degrees at tt).

The amplifier is now the subcircuit lifecap_buffer_amplifier with both inputs on ports, and
lifecap_buffer is the follower built from it. The testbench opens an amplifier copy at the
inverting gate with a 1 GH inductor and a 1 F injection capacitor, its non-inverting input fed
through the same 10 kOhm and 0.2 pF as the follower.
