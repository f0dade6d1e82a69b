Bottom strap right of the top tab missed the K row at ss
========================================================

A met4 strap on every bottom tab, from the top tab to the output line (x = 7.5 to 23.8 um,
y = 22.95 to 25.9 um) under the summing bus, added 2.83 fF from each bottom plate to sum and
0.34 fF to its own top node. K at ss read 1.9601 mV, so the stage_additive_term row (2 mV) still
passed there. At ss the feedback unit reads back 1.124 pF and K without a fault is lowest
(1.1216 mV), so the added coupling moves K by only 0.27 mV a femtofarad.

The strap is 2.95 um tall because met4 wider than 3 um in both directions needs 0.4 um of space
(m4.5ab), and it stops 0.3 um from the top tab and the output line. The free part of the channel
under the bus is used up at that length.

The fault's strap therefore also runs over the top tab and down between it and the sum drop
(x = 4.9 to 5.7 um), where it lies under the bus again and beside the top tab and the drop on
metal 4. That adds 0.5 fF to sum and 0.4 fF to the top node, 4.10 fF in all for unit 0, and K at
ss read 2.2044 mV. Taking the strap over the drop and past the tile's left edge instead added
1.2 fF to sum, but also 0.3 fF to the output line, since the strap then passes the left
neighbour's line at 0.3 um.

The runs were ``signoff sim signoff/lifecapmonitor.toml stage --corner ss --samples 0 -j 1`` on
copies of the tree of commit 1b1062e, with the couplings from
``signoff extract signoff/lifecap_array.toml lifecap_array``.
