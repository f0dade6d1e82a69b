Bias fault drawn in the layout
==============================

The planted fault bias_pulldown_on_pin puts the drain of the power-down pull-down xsn_gate on
ibias in place of gate_mirror. The monitor simulates the extracted bias block, so the fault's
patch changes the layout script as well as the schematic. A patch of the schematic alone fails
LVS and never reaches the simulation.

In the design the two power-down switches share one diffusion, with gate_mirror on the middle
strip. After the slip xsw_gate (gate_bottom to gate_mirror) and xsn_gate (ibias to vss) share no
net, so xsn_gate stands on a diffusion of its own, 0.27 um (difftap.3) right of xsw_gate's. Its
drain rises on met1 to the level of the ibias line, and a met2 line takes it left to a contact on
the cascode gates' li between the reference and buffer islands. The pd_b contact sits 0.12 um
right of xsn_gate's source strip, since over the strip its met1 landing would stand 0.135 um from
the drain riser (met1.2).

The first drawing failed nsdm.1 (0.38 um), because each row draws its own nsdm 0.125 um beyond
its diffusion and the two implants stood 0.02 um apart. One nsdm box now covers both switches.

After the slip gate_mirror has no pull-down. In power-down xsw_gate cuts it off and it holds its
charge. In a run of the patched extracted block alone at tt (10 uA and 5 pF on ibias, outputs
held at 1.2 V) it fell from 0.756 V to 0.672 V at the power-down edge and stayed there for 20 us,
while the pin sat at 8.2 mV and the output currents were below 11 nA.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Without the fault: first pair off its repeat, wake-up
     - With the fault: ibias in power-down, first pair Vn, off its repeat
   * - tt
     - 2.0 uV, 2.3858 us
     - 8.2 mV, 0.180 V, 115 mV, no wake-up figure
   * - ss
     - 6.0 uV, 2.3858 us
     - 8.4 mV, 0.106 V, 190 mV, no wake-up figure
   * - ff
     - 1.8 uV, 2.3858 us
     - 7.8 mV, 0.395 V, 101 mV, no wake-up figure

The wake-up figures come from ``signoff sim signoff/lifecapmonitor.toml wakeup --corner tt,ss,ff
--samples 0 -j 2`` on commit 9fec3ba and on a copy of it with the patch applied and ``make
layout`` run. On that copy ``signoff run signoff/lifecap_bias.toml --only drc,lvs`` passed. One
wake-up run took 124 to 151 s of ngspice CPU.
