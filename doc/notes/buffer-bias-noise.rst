Buffer noise from the output-sink mirror
========================================

The first bias arrangement mirrored one 10 uA NMOS diode into both the tail and
an 18 times wider class A sink. A .noise run at the tester pin (10 kHz to
1 GHz, tt) gave 53 uV rms, with the NMOS reference diode the largest single
contributor at 27 uV. Its noise current reached the output multiplied by the
mirror ratio, and the closed-loop output impedance of the follower rises with
frequency, so the loop did not suppress it within the 8 MHz pin pole.

The sink now has its own reference branch: a 20 uA copy from the PMOS diode into
a 4/4 um NMOS diode in strong inversion, mirrored 7.5 times into a 30/4 um sink.
The lower ratio and the lower gm of the long devices cut that contribution to
9 uV. The tail current was also raised from 40 to 60 uA to lower the input pair
noise, and the sink was reduced from 180 to 150 uA to hold the supply current.
The total at the pin became 41 uV rms at tt, of which 14 uV is the thermal
noise of the tester's 1 kOhm into 20 pF.
