Droop read from gmin instead of junction leakage
=================================================

The first leakage run of an off summing-node switch at ff, 1.98 V and 85 C gave 0.9 pA out of the
NMOS junction and 1.08 pA into the PMOS junction, whatever their drain areas. Both figures are
exactly the junction voltage times 1e-12 S, the simulator's default gmin, which is placed across
every junction. With seventeen switches on the summing node this shunt alone would move the held
output by about 60 uV in 20 us and would hide the kit's own junction leakage.

The droop testbench therefore sets gmin to 1e-15 S, three decades under the leakage it has to
resolve, and the summing-node junctions are sized against the kit's leakage at that setting.
