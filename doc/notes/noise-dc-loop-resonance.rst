Noise testbench: resonance of the DC loop inductor
==================================================

The first noise testbench integrated the hold-configuration output noise at the tester pin from
1 Hz. The 1 GH inductor that closes the DC loop resonates with the feedback unit near 5 Hz with
almost no damping, and together with the OTA's flicker noise below 100 Hz it added about
360 uV to each half at tt, 85 C (171 uV rms per half from a deck whose white noise above 10 Hz
was about 96 uV). The resonance belongs to the testbench, and the flicker noise below a few tens
of kilohertz is removed by correlated double sampling.

The hold spectrum is now weighted by 2 sin^2(pi f T) with T = 1 us for each half, which is the
variance of the difference of two samples one half apart split evenly between the halves. It
tends to 1 well above 1 MHz, so the white noise that sets the result is counted in full. The
sampled terms (the unit at the top-plate opening and the summing-node island at the feedback
reset) are integrated unweighted over the whole band, which overstates them slightly.

The same deck first read the total noise as the square root of ngspice's onoise_total. That
vector already holds the rms voltage, and the deck's own kT/C check (8384 uV against 70 uV)
showed the error. The check now compares onoise_total, the integral of the spectrum that the
weighted terms use, and kT/C of one unit.
