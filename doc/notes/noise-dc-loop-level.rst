Noise testbench held at the wrong output level
==============================================

The noise testbench closes the hold configuration's DC loop with a 1 GH inductor in series with
the level source vlevel, between the summing node and the OTA output. The source was placed as
``vlevel sum loop_middle``, which holds V(sum) - V(ota_out) = vlevel, so the run meant for the
Vref1 half (vlevel = 0.3 V) sat at ota_out = 0.6 V. The 1.2 V level, where the OTA and buffer
have the least headroom, was never simulated, and nothing in the printout showed it.

The source is now ``vlevel loop_middle sum``, which holds ota_out = sum + vlevel as the OTA
stability testbench does, and vlevel is set to Vref1 - Vcm from the corner's parameters. An
operating point before each hold run prints the output level beside its noise figure
(hold_low_ota_out_v, hold_high_ota_out_v), and the project row noise_high_level requires the
high level to lie within 10 mV of Vcm + 0.3 V.

On the schematic at commit ca8ca0d, tt and 85 C
(``signoff sim signoff/lifecapmonitor.toml noise --corner tt --samples 0``), the two
levels read 0.900 V and 1.200 V, the high level 0.033 mV off its target, and the noise per CDS
result 182.6 uV (hold runs 87.1 and 87.1 uV). A copy of the testbench with the source turned
back read 0.600 V and 600 mV off, which the new row fails.

The island capacitance that scales the frozen summing-node charge was read against the feedback
unit's capacitance by its device name, which the extracted array does not keep. It is now taken
from the division of an AC drive on the output onto the isolated summing node,
Cfb / (Cfb + Cp), which needs only the two nets (0.16479 against 0.16482 by the old way, tt).
