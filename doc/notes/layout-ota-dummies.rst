OTA dummies on the fast nodes
=============================

The first OTA layout tied every end dummy to the strip beside it. The input pair's end dummies sat
on its drain strips (the fold nodes), the xm5/xm6 cascode islands had their dummies shorted to
their sources (the fold nodes again), and the xm7/xm8 islands and the sink row put theirs on
sink_left, sink_right, mirror and out. LVS drops such dummies, but their outer strips add junction
to the node. Magic also writes the whole diffusion area of a net once more on one shorted dummy of
that net, on top of the fingers' own shares (all 37.12 um2 of fold_left's p diffusion on one
dummy), so a net with a dummy carried about twice its drawn junction in the extracted netlist. On
the monitor's ota_stability testbench the reset phase margin fell to 61.3 to 62.2 deg, against 69.2
to 70.1 deg with the OTA's schematic in the same surroundings.

Fix
---

No dummy now puts a strip on fold_left, fold_right, mirror, sink_left or sink_right.

- The input pair rows are AABB over BBAA, with the tail on the outer strips and between the two
  devices, so the end dummies are shorted on tail and each fold node has one shared strip a row.
- The cascodes are one island of xm5 (sources outside) between two islands of xm6 (drains
  outside), and one island of xm7 (shared drain) between two one-finger islands of xm8. Both
  pairs keep one centroid.
- A dummy beside a fold, mirror or sink strip is held off, with its gate and outer strip on the
  rail, and the schematic lists it (xmd5 on fold_left, xmd7 and xmd9 on sink_left, xmd8 on
  sink_right, each with ad = 0 because its inner strip is counted by the device it ends).
  Dummies beside xm6 and xm8 drains are shorted on out.
- Fold and mirror lines are 0.14 um met2 and 0.3 um met3, and the two fold verticals are 1.7 um
  apart instead of 0.4 um.

The off dummies cost the schematic less than 0.1 deg of reset margin. The cell keeps its size of
93.99 x 57.33 um, and DRC (KLayout and Magic) and LVS pass.

Figures
-------

Junction area and wiring capacitance of the extracted OTA (``signoff extract
signoff/lifecap_ota.toml lifecap_ota``):

========== ===================== ===================== =================
Net        Before                After                 Schematic
========== ===================== ===================== =================
fold_left  77.86 um2, 49.2 fF    25.52 um2, 36.7 fF    45.24 um2
fold_right 77.86 um2, 47.2 fF    22.62 um2, 35.7 fF    45.24 um2
mirror     15.08 um2, 23.4 fF    7.54 um2, 18.5 fF     14.79 um2
sink_left  11.56 um2, 9.2 fF     3.33 um2, 6.1 fF      3.33 um2
sink_right 10.58 um2, 5.2 fF     3.12 um2, 4.9 fF      3.33 um2
========== ===================== ===================== =================

Reset phase margin (β = 1), hold phase margin and hold loop bandwidth from
``signoff sim signoff/lifecapmonitor.toml ota_stability --corner tt,ss,ff --samples 0 -j 2``,
with the array, buffer and bias block extracted. The schematic column simulates the OTA's
schematic with the off dummies in the same surroundings.

====== ============================ ============================ ============================
Corner Before                       After                        OTA schematic
====== ============================ ============================ ============================
tt     61.3 deg, 83.1 deg, 6.25 MHz 68.5 deg, 86.6 deg, 6.18 MHz 69.1 deg, 87.0 deg, 6.34 MHz
ss     62.2 deg, 90.0 deg, 6.70 MHz 68.9 deg, 93.6 deg, 6.61 MHz 69.2 deg, 94.0 deg, 6.82 MHz
ff     62.0 deg, 81.1 deg, 6.23 MHz 69.3 deg, 84.6 deg, 6.16 MHz 70.0 deg, 85.0 deg, 6.31 MHz
====== ============================ ============================ ============================

The extracted OTA is now within 0.8 deg of its schematic at every corner. Of what is left, the
wiring on fold_left and fold_right is worth about 1.4 deg and that on mirror 1.1 deg at ff, found
by deleting those capacitors from the extracted netlist. Most of it lies between the strips of the
devices themselves (drain strips beside the gate poly and the vdda strips), and the schematic's
junction areas, which count no shared strips, make up for it.

The "before" layout is that of commit 9fec3ba and the "after" layout that of commit 2b407be.
