OTA stability testbench stopped at its first step
=================================================

The OTA stability testbench closes the hold loop at DC through a 1 GH inductor in series with
the level source vlevel, from the OTA output to the summing node, and ends with a transient hold
step. At two of the corner crossings (ff at 1.62 V and 85 C, and ss transistors with resistors
and capacitors low at 1.62 V and -40 C) the transient stopped at 1.5e-16 s with "Timestep too
small" on vlevel#branch or on vcm, so the run gave no figure at all, although its AC phase margins
had been computed. It was seen in ``make crossings`` at commit 103f798 on the extracted array. The
same deck ran through when ngspice was started without the run folder's .spiceinit, which sets the
HSPICE-compatible behaviour that signoff uses, so the start of the transient was ill-conditioned
rather than wrong.

The branch of the inductor and the ideal level source had no resistance. A 1 Ohm resistor in
series with the inductor gives it one, which is nothing beside the inductor's reactance above a
few hertz and moves the DC level by 4 pV. With it the testbench runs at both crossings, and at tt
it gives the same figures as before (87.21 deg in hold, 66.98 deg in reset, 7.16 MHz,
``signoff sim benches/crossings/monitor.toml ota_stability --corner tt,ff_1v62_hot,ss_rc_low_1v62_cold --samples 0``,
extracted array).

On the drawn core
-----------------

With the OTA, buffer and bias block extracted, the hold step stopped again at ff, 1.62 V, 85 C
(the crossing ff_1v62_hot of ``make crossings`` and the corner of the row
ota_phase_margin_ff_low_supply), at the sample edge, 362.5 ns, with "timestep too small" on vcm,
and the schematic's run at ss stopped the same way on close_series. The testbench now integrates
the step with gear. On the failing run's deck gear gave the same phase margins (85.9 and 68.4 deg,
which the AC runs set) and 0 % overshoot, while a 0.1 ns maximum step stopped earlier, at 75 ns.

In the first CI run of the drawn core, the planted fault mim_shield_on_mirror (reset margin 58.6
deg at ss) stopped the gear step at ss too, on close_series, so the fault gave no figure and was
not caught. On that deck gmin 1e-10, itl4 100, rshunt 1e12, a 1 kOhm loop resistor and a 1 MH loop
inductor (which also moved the AC margins) did not help; vntol 1e-5, or abstol 1e-10 with chgtol
1e-13, did, with 0.069 % overshoot. The step now runs with gear and vntol 1e-5, which also passes
the ff, 1.62 V, 85 C deck (0 % overshoot, the same margins).
