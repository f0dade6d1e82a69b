Bias drop resistor
==================

The 20 kOhm res_high_po xrdrop in lifecap_bias sets the cascode gates of the wide-swing mirror
one IR drop above the diode's gate. Its comment said that this lifted the bottom drains 0.2 V
above their vdsat. An operating point of the bias block alone, each output loaded by its next
stage's input diode as in the bias_currents testbench, shows much less, because the cascodes'
own gate-source voltage takes back most of the drop.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drain of xmn_in
     - vdsat of xmn_in
     - Margin
     - Output floor (xmc_ota)
     - OTA diode (iota)
     - Buffer diode (ibuf)
     - ibias pin
     - Worst current error
   * - tt
     - 241.1 mV
     - 192.0 mV
     - 49 mV
     - 345 mV
     - 706 mV
     - 895 mV
     - 965 mV
     - 0.030 %
   * - ss
     - 242.5 mV
     - 155.7 mV
     - 87 mV
     - 325 mV
     - 413 mV
     - 586 mV
     - 1019 mV
     - 0.076 %
   * - ff
     - 234.7 mV
     - 222.3 mV
     - 12 mV
     - 355 mV
     - 987 mV
     - 1199 mV
     - 913 mV
     - 0.18 %

The figures are from the schematic with the four-finger bottom mirrors of the drawn block. The
output floor is the drain of the bottom copy plus the cascode's vdsat. The three bottom drains
agree within 4 mV, so the copies still match to 0.2 %.

Lengthening the resistor to 40 um (about 40 kOhm) gave margins of 214, 264 and 162 mV at tt, ss
and ff, still short of 0.2 V at ff. It also raised the output floor to 493 mV at ss, above the
413 mV at which the OTA's input diode holds iota at 1.62 V and -40 C. The OTA's cascode then left
saturation, its copy fell to 9.972 uA (0.28 %), and the ibias pin came within 0.39 V of vdda.
Meeting 0.2 V at ff would take still more drop, so the resistor keeps its size and its comment
now gives the margin that the circuit has. The bias_currents row, and not the comment, is what
the design relies on.
