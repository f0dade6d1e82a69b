Layout fault for the buffer's settling row
==========================================

A planted layout fault must stay DRC and LVS clean, so only the extracted capacitance can change.
The buffer's settling row does not respond to capacitance of the size a layout slip can add. Its
figure is set by the two real poles ahead of and behind the buffer, the OTA-like source (4.2 kOhm
into 6 pF, 25.2 ns) and the tester pin (1 kOhm into 20 pF, 20 ns). These two alone reach 10 uV of
a 0.3 V step after 25.2 ns x ln(4.85/3.3e-5) = 300 ns. The extracted buffer reads 295.5 to
298.9 ns, so its own loop adds nothing that the row can resolve.

A capacitor was added in turn to the buffer's schematic, and the row was run at every corner.

| Added capacitance | tt | ss | ff |
|---|---|---|---|
| none | 296.6 ns | 298.4 ns | 296.3 ns |
| n1 to vss, 0.5 pF | 295.4 ns | 297.5 ns | 294.9 ns |
| n1 to vss, 2 pF | 292.2 ns | 294.8 ns | 291.3 ns |
| n1 to vss, 8 pF | 301.3 ns | 286.5 ns | 339.6 ns |
| n1 to vss, 12 pF | 359.4 ns | 312.8 ns | 445.0 ns |
| n1 to out, 0.3 pF | 296.2 ns | 298.2 ns | 295.8 ns |
| in to vss, 1 pF | 337.9 ns | 339.3 ns | 337.8 ns |
| in to vss, 2.5 pF | 401.2 ns | 402.2 ns | 401.4 ns |

Capacitance of 0.1 to 5 pF on tail, mirror, zero, source6, ntail, nsink, ibias or pd moved the
figure by less than 3 ns. About 10 pF on n1, or 2.5 pF on the input, makes the row fail.

A strap on n1 was then drawn as large as the cell allows, a 31 by 19 um met2 plate under the MIM.
It passed DRC and LVS and raised the extracted wiring capacitance of n1 from 73.6 to 142.8 fF
(74 fF of it to out, 16 fF to vss). The row moved by less than 0.2 ns at every corner. No slip in
the layout script comes near the capacitance needed, so no fault is planted for the row, and the
fault is listed as an open item.
