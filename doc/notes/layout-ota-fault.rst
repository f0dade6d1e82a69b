Layout fault for the OTA's reset phase margin
=============================================

The planted fault mim_shield_on_mirror draws a met2 plate under the load MIM (x = 37.5 to 93.8 um,
y = 0.7 to 56.9 um), as a shield under the capacitor would be drawn, and joins it to the mirror
line at y = 25.75 um with a via2 and a met2 line. The plate adds 338 fF to mirror, 339 fF of it to
vss (mostly the MIM's bottom plate above it). The mirror node is the gate of the sinks behind the
xm9 diode, and the plate lowers its pole towards the reset loop's unity-gain frequency. The
patched layout passes DRC (KLayout and Magic) and LVS, and the ota_reset_phase_margin row (at
least 60 deg) fails at every corner.

Figures from ``signoff sim signoff/lifecapmonitor.toml ota_stability --corner tt,ss,ff --samples 0
-j 2`` on the layout of commit 2b407be with and without the patch:

====== =================== =================== ================== ==================
Corner Reset margin        Reset margin        Hold margin        Hold loop
       without             with                with               bandwidth with
====== =================== =================== ================== ==================
tt     68.5 deg            59.1 deg            77.8 deg           5.78 MHz
ss     68.9 deg            58.6 deg            84.7 deg           6.15 MHz
ff     69.3 deg            59.9 deg            75.6 deg           5.74 MHz
====== =================== =================== ================== ==================

The fault fails the row by 0.9 and 1.4 deg at tt and ss but by only 0.1 deg at ff, so a later
change that lowers the mirror's own capacitance may let it pass there.

Why a plate
-----------

A layout fault must stay DRC and LVS clean, so it can only add capacitance. With the dummies off
the fast nodes the reset margin stands 8.5 to 9.3 deg above its limit, and capacitors of the sizes
below were added in turn to the extracted netlist in the testbench's own deck at ff, reset
configuration only (69.3 deg without).

========================================= ============
Added                                     Reset margin
========================================= ============
mirror to vss, 100 fF                     64.2 deg
mirror to vss, 300 fF                     60.3 deg
mirror to out, 30 fF                      65.6 deg
mirror to out, 100 fF                     58.7 deg
mirror to fold_right, 60 fF               60.7 deg
fold_left to vss, 300 fF                  65.3 deg
fold_right to vss, 300 fF                 64.6 deg
inn to vss, 300 fF                        67.5 deg
========================================= ============

Only mirror responds enough, and it needs about 350 fF to ground or 100 fF to out. Metal gives at
most 0.13 fF/um2 (met2 over met1), so a strap of the usual width adds a few femtofarads, and a
shorted 10 x 2 um nfet dummy on mirror cost only 2.0 deg at tt. A 53 x 50 um met4 plate over the
MIM on mirror added only 1.4 fF in Magic's extraction, 0.2 fF of it to out. The met2 plate under
the MIM is the largest area in the cell with nothing else on metal 2, and it is the only single
slip found that fails the row.
