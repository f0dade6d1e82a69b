Buffer open-loop gain below 60 dB
=================================

The first cut of lifecap_buffer used 0.5 um channels on the input pair, the
PMOS mirror load and the output PMOS. Its open-loop gain, measured with the loop
broken at the inverting gate, was 52 to 55 dB over tt, ss and ff. The operating
point showed why: the lvt PMOS load had gds of 10.5 uS at 20 uA, so the first
stage gave only 29 dB, and the 200 uA output PMOS had gds of 84 uS, so the
second stage gave 26 dB.

All three groups were moved to 1 um channels, with the widths raised to keep
the same overdrive. The gain rose to 67 to 70 dB at every corner. The larger
output PMOS added gate capacitance on the first-stage output and cost about
10 degrees of phase margin. Raising the nulling resistor from about 600 Ohm to
about 1.6 kOhm moved its zero onto the second pole and recovered the margin.
