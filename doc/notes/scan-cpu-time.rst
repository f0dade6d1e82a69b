Field scan CPU time
===================

The first field scan at tt took 536 s of ngspice CPU time on one thread against a target of
5 minutes, with reltol = 1e-4 and every node saved (1.3 GB of vectors). About 800 BSIM4 devices
switch at every clock edge, because the shared phase lines reach the gating of all sixteen tiles,
and a 4.9 us slice of the scan needed 6452 time points with three Newton iterations each.

The scan now saves only the four vectors that the record needs and runs with reltol = 3e-4 and
trtol = 10. On the first two pairs of the scan the held Vn moved by less than 1 uV against
reltol = 1e-4, and the full scan at tt took 372 s. reltol = 1e-3 took 32 s for the same slice
but moved Vn by 30 uV and was not used. The scan's worst error at tt rose from 0.0006 % to
0.0018 % (5 uV), which is the simulator's share of the error budget.

The scan is still over its 5 minute target. The remaining cost is the device count of the tile
gating and the drivers, which the architecture sets.
