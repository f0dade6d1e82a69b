Wake-up testbench that could not fail
=====================================

The first wake-up testbench released reset 50 ns into the run and woke the sequencer at 1 us,
so the power-down lasted 1 us from an operating point taken before the sequencer's reset values
had reached the blocks. Its figure was the sequencer's count (2.626 us at every corner), printed
whenever the first CDS pair agreed with its test-mode repeat within 60 uV. A dead bias passes that
test, because both pairs then read close to zero.

The testbench now holds reset and power-down for 20 us before the wake, and prints the ibias
pin, the OTA and buffer bias nodes, the OTA output, the summing node and the tester pin at the end
of the power-down, with their largest drift over its last 10 us (pd_drift_mv). wakeup_us is
printed only when the first pair and its repeat both lie within 0.3 V +- 5 % and agree within
60 uV, and the first pair's miss is printed beside it. Every bench-fed pin carries 5 pF.

The tester clock starts 0.5 us before reset is released. Under reset it reaches only the
sequencer's input bridge, and with its edges (commit 840f58e) the run took 6 min 33 s of CPU time
at tt against 3 min 54 s without. Every power-down level was the same to the printed digits, the
figure moved by 0.1 ns, and the first pair's miss went from 3.2 uV to 1.1 uV.

On the schematic at commit 0d1d7c6 and tt, the power-down levels drifted by 0.094 mV over the
last 10 us and the wake-up read 2.626 us, with the first pair 1.1 uV off its repeat
(``signoff sim signoff/lifecapmonitor.toml wakeup --corner tt --samples 0``). With the first bias
block, which grounds the ibias pin in power-down, the same testbench printed no figure, because
the first pair missed its repeat by 114.8 uV.
