Summing node shorted to the output in the first array layout
============================================================

LVS of the first array layout reported the ports sum and out shorted. The summing strips ran on
metal 5 over every column from the bottom row to the top row and were joined by a bar above the
array, while the output strips were joined by a metal 5 bar along the bottom edge. The summing
strips started at the lower edge of the bottom row, which was also the upper edge of the output
bar, so every summing strip touched it.

The summing bus now runs along the top channel of each row on metal 5 and the rows are joined by
a bar beyond the right edge of the sites. The output line runs down the right channel of each
column on metal 4 and the columns are joined 1 um below the sites, so the two nets never meet at
a bar.
