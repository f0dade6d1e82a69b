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
     - 233.7 mV
     - 186.4 mV
     - 47 mV
     - 337 mV
     - 706 mV
     - 895 mV
     - 956 mV
     - 0.034 %
   * - ss
     - 234.1 mV
     - 148.7 mV
     - 85 mV
     - 316 mV
     - 413 mV
     - 586 mV
     - 1009 mV
     - 0.075 %
   * - ff
     - 228.5 mV
     - 218.5 mV
     - 10 mV
     - 349 mV
     - 987 mV
     - 1199 mV
     - 905 mV
     - 0.19 %

The output floor is the drain of the bottom copy plus the cascode's vdsat. The three bottom drains
agree within 6 mV, so the copies still match to 0.2 %.

Lengthening the resistor to 40 um (about 40 kOhm) gave margins of 212, 262 and 160 mV at tt, ss
and ff, still short of 0.2 V at ff. It also raised the output floor to 485 mV at ss, above the
413 mV at which the OTA's input diode holds iota at 1.62 V and -40 C. The OTA's cascode then left
saturation, its copy fell to 9.975 uA (0.25 %), and the ibias pin came within 0.40 V of vdda.
Meeting 0.2 V at ff would take still more drop, so the resistor keeps its size and its comment
now gives the margin that the circuit has. The current row, and not the comment, is what the
design relies on.
