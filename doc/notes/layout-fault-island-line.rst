Bottom line under the summing island too weak for a fault
==========================================================

The first candidate for the model's layout fault was the bottom node's met2 line drawn under
every unit's summing island in the top channel. That line cannot reach the island at the bottom
node's own track (y = 22.98 um), because the hold switch's summing riser (x = 3.58 um) and the top
node's risers (x = 4.22 and 9.08 um) cross it on met2 between 20.2 and 24.6 um. The only path is
above the top node's met2 line, so the candidate was drawn at y = 24.995 um from x = 2.9 to
14.58 um, with a riser at x = 14.58 um from the bottom line.

The line is DRC clean and LVS matches, but it lies under the met3 island for 1.5 um and otherwise
under the bus's metal 5, which couples weakly to met2. It added 0.17 fF from each bottom plate to
sum and 0.53 fF to its own top node, and K at tt read 1.4632 mV against 1.2567 mV without it, so
the stage_additive_term row (2 mV) passed. K grows by 0.3 V times the added coupling over Cfb, so
a fault that fails the row at ss, where K is lowest, needs about 4 fF a unit.

A met3 line of the summing net beside the plate edge would couple well, but the kit's deck keeps
met3 that is not part of a bottom plate 1.2 um from it (capm.2b_a). Metal 4 under the summing bus
gives the most coupling for its length with no capm in between, about 0.17 fF a micrometre for a
strap as tall as the channel allows, and the fault became such a strap on the bottom tab (Readout
model, section Planted fault).

The figures came from ``signoff extract signoff/lifecap_array.toml lifecap_array`` and
``signoff sim signoff/lifecapmonitor.toml stage --corner tt --samples 0 -j 1`` on a copy of the
tree of commit 1b1062e with the line added to every unit tile.
