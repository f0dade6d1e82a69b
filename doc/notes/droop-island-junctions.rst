Droop junction list that missed the held unit
=============================================

The droop testbench prints the summed junction current of the held island beside the droop
figure. Its list held the summing-node side of the sixteen hold gates and the feedback reset, but
in test mode after the first strobe unit 0 is held, and its top plate is part of the island. The
drain of its hold gate and the top-to-Vcm gate on top0 were left out. The list also named every
device by its path in the schematic, which the extracted array does not keep.

The testbench is now a command (lifecap/droop.py) that finds every MOS drain or source on the
nets sum and top0 in the netlist that signoff hands it, schematic or extracted, and writes the
junction sum into its deck. The list has 38 entries on the schematic and on the extracted array.
On the schematic at commit e452c37, ff and 85 C
(``signoff sim signoff/lifecapmonitor.toml droop --corner ff``), the droop read 12 uV and the
island's junctions 0.49 pA. The extracted array of layout commit c9149c2, merged into a copy of
this branch, read 11 uV and 0.49 pA.
