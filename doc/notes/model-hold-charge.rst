Readout model: charge that the island gains in hold
===================================================

Failure
-------

The first stage testbench gave the model the offset, Cp, the feedback unit's wiring, the buffer
and the charge left at the two openings of the fall of reset. With those alone the model's held
output of the Vcm half of unit 0 was 3967 uV below the transistors' at tt (extracted array,
``signoff sim signoff/lifecapmonitor.toml stage --corner tt --samples 0`` on an uncommitted tree
between commits a65f6ad and 34f9099, whose waveforms were then read again with each change of the
analysis). The offset and the openings were right, because the model's output
in tick 7 agreed. The missing charge comes in at tick 8, where the hold gate closes. Its channel
takes about 4 fC from the island, and the top plate's parasitic moves from its frozen level to the
summing node's.

A first fix took the hold term from the node voltages at the end of tick 8, 60 ns after the gate
closed, and left the Vcm half 108 uV off, because the output was still settling from the
bottom plate's kick of the opening reference switch.

Fix
---

The hold term is now the charge that the island's capacitors hold at the end of tick 15, where
the output is taken, less the charge that the openings left. The model adds it when the hold
gate closes, and the bottom plate's kick at the fall of sample is carried as its own term, which
moves only the output of tick 8. With both, the model's Vcm half is 0.58 uV from the transistors'
at tt. The hold term differs between the halves by 1.23 fC, and the additive term K carries that
difference (the wiring beside each unit, see the note on wiring capacitance in parallel with the
units).
