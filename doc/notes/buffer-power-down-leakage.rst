Buffer power-down leakage through the lvt output device
=======================================================

The output PMOS of lifecap_buffer is an lvt device because a standard-Vt PMOS
needs about 1.1 V of source-gate voltage at 20 uA per 16 squares at ss, 1.62 V,
-40 C, which leaves the input pair no drain headroom. In power-down its gate was
pulled to vdda, but at ff, 1.98 V, 85 C the 288 um lvt device still leaked about
240 nA from vdda. The output floats in power-down, so this current charged the
20 pF pin capacitance and flowed for tens of microseconds, well above the
150 nA share of the power-down budget.

A standard-Vt PMOS header (80 um, 0.15 um) was placed in series with the output
device, its gate on pd. In power-down the two off devices are stacked and the
transient vdda current, averaged 1.5 us after pd with the bias current off, fell
to 29 nA at ff, 1.98 V, 85 C. The header drops about 10 mV at 150 uA and costs
the same amount of output headroom.
