Design review
=============

The plan was reviewed by reading, before any circuit existed, against the specification and the
locked rows. Each case below was shown on the plan, and the plan was changed as stated. The last
column names the test or run of this project that covers the case, or says what is still open.
Open items also stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bouncing tester strobe ran an extra half from a one-deep queue. Every later pair became
       (unit n at Vcm, unit n+1 at Vref1), and because (Vn - <V>)/<V> is blind to a common sign,
       each unit read its neighbour's value.
     - serious
     - Strobes are taken only while valid is high or while the sequencer waits for its first
       strobe. Test-mode entry and rst_n restart at unit 0, Vref1 half, marked by frame. The
       readout refuses a record that does not start at a frame, whose references do not
       alternate, or whose Vn lies outside 0.3 V +- 5 %.
     - Readout tests with a slipped record and a swapped CDS sign (``tests/test_record.py``).
       The sequencer_bench row: its testbench strobes during a half, during the wake count and
       with a bounce, enters test mode mid-scan, and reads a field scan and a single-stepped
       test-mode record back through the readout.
   * - 2
     - Held-output droop from 17 transmission gates on the summing net, net 10 to 12 pA at ff,
       85 C, or about 220 uV in 20 us against 100 uV.
     - serious
     - Small NMOS junctions on the summing net, leakage balanced against the PMOS junctions, net
       leakage at most 2.5 pA.
     - droop row at ff, whose testbench also prints the summed junction current of the summing
       net.
   * - 3
     - Wake-up was counted to the first half, but a measurement is a CDS pair, which ended after
       3 us, and field mode has no steady-state repeat to compare with.
     - serious
     - The figure ends at the first CDS pair within 60 uV of its repeat. The wake count was
       8 ticks and is now 6: the wake-up testbench shows 4 ticks with half of that window to
       spare at every corner and crossing, but with 4 ticks unit 0, the first pair after the
       wake, read 0.036 % at ss in a mismatch sample (doc/notes/wake-count.rst). The repeat is
       a biased test-mode run later in the same transient.
     - wakeup row at every corner.
   * - 4
     - In hold the OTA has only capacitive feedback, so the operating point of an AC or noise run
       is open loop and lands on a rail.
     - serious
     - The stability and noise testbenches close the DC loop through a large inductor with a 0 V
       or 0.3 V source and run both output levels. The phase margin is cross-checked by the
       overshoot of a transient hold step.
     - ota_phase_margin row, the project row ota_reset_phase_margin, and the noise row.
   * - 5
     - The noise budget left out the summing-node charge frozen at the feedback reset and
       understated the OTA's hold noise, so a CDS result could reach 240 to 270 uV.
     - serious
     - Budget with kT/(Cfb + Cp) and 2 gamma (1 + n) kT/(beta C_L,eff) at the tester pin, long-L
       current sources, narrow hold bandwidth.
     - noise row at every corner at 85 C. The noise testbench prints its own kT/C check.
   * - 6
     - Power-down: 64 gating outputs held low leak 195 to 280 nA at ff, 85 C, which with the
       analog blocks passes 500 nA.
     - serious
     - Tile gating and the sequencer's drivers run from vccd. The row is the vdda current, and
       the vccd current is reported beside it.
     - pd_current row at ff. The power testbench also prints the vccd power-down current.
   * - 7
     - CI time: scan runs pack into waves of about 6 minutes, and each planted fault reruns its
       row at every corner.
     - serious
     - Faults aim at rows of one short run. The scan's CPU time and the CI time are recorded.
     - README, results table, and doc/notes/ci-time.rst, which measures each testbench's CPU
       time and traces the CI time to the array configuration's chain of runs.
   * - 8
     - The model carries only what CDS cancels, so it predicts almost no error, while 35 uV of
       settling, asymmetry and coupling would be missing from its Vn. The ratio row
       model_agreement cannot show this, because every term common to the units cancels in
       (Vn - <V>)/<V> (case N2).
     - serious
     - The model also carries the additive term K from block runs at both reference levels and
       the settling residue.
     - The project row model_vn_agreement holds the worst |Vn_model - Vn_transistors| over the
       units within 30 uV at tt, ss and ff, and the model testbench prints the worst held half
       beside it. The stage testbench's project row
       stage_additive_term holds K within 2 mV, and the planted fault bottom_strap_under_sum
       (a metal 4 strap on every bottom tab under the summing bus) fails it at tt, ss and ff.
   * - 9
     - valid rose 187.5 ns after the charge transfer began, before the output had settled.
     - minor
     - valid in tick 15 only.
     - sequencer_bench row, which checks valid in every tick of every half. The scan samples
       at the end of tick 15.
   * - 10
     - The last sample is taken on the edge that asserts pd, and the buffer moves the pin within
       1 ns.
     - minor
     - One idle tick with hold open before pd.
     - sequencer_bench row (the idle tick after half 31 in each field scan), and unit 15's
       error in the scan.
   * - 11
     - The switch on-resistance target was set at 1.2 V, where the PMOS conducts alone, while
       four of the gates pass 0.9 V.
     - minor
     - Ron at most 5 kOhm at 0.9 V and 1.2 V, ss, 1.62 V, -40 C. At 0.9 V and -40 C the NMOS
       is off (body effect), so every array switch is an LVT transmission gate whose 5 um PMOS
       carries the level alone. The top-plate switch departs from this since case M7: its 1 um
       PMOS has 26 kOhm at 0.9 V there, against the plan's 5 kOhm, and still settles the top
       plate with 13 time constants in the six reset ticks.
     - function rows at ss.
   * - 12
     - The kit's mismatch sections draw every MIM unit (sigma 0.021 % for 1 pF), so against
       values computed from W and L the mismatch samples would fail.
     - serious
     - The truth is each unit's capacitance as ngspice evaluates it, read back from the same run.
     - unit_error row with samples. The scan prints the spread of the read-back values against
       the set deviations.
   * - 13
     - The noise testbench runs .noise in the sample and hold configurations at the tester pin,
       but in the sample configuration the selected top plate is isolated from the summing node,
       so the sampled kT/C of the unit reads as zero there, and the charge frozen on the summing
       node is filtered by the pin pole although it is frozen at full bandwidth.
     - serious
     - The sampled noise is integrated at full bandwidth on the unit (across its plates) and on
       the summing-node island (its charge divided by the feedback unit), and added to the hold
       noise at the pin for each half. The hold spectrum is weighted by the difference of two
       samples one half apart, which removes the testbench's own resonance of the DC loop
       inductor with the feedback unit.
     - noise row, and the project row noise_sampled_unit (the unit's sampled noise as the
       testbench integrates it, at least 40 uV). At tt, 85 C the pin read 72 uV in the sample
       configuration, which is the amplifier in its reset loop, while the unit's own noise
       across its plates was 63 uV and does not reach the pin there.

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed in the same way, by reading its netlists and testbenches and
by rerunning its CI on a clean clone. Each case below was shown on that circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The scan ran at reltol 3e-4 and trtol 10. At ff the same units read 0.0072 % worst, and
       0.00034 % at reltol 1e-4, so about 20 uV of the ff figure was the simulator's, four times
       its 5 uV budget.
     - serious
     - The tester clock reaches the sequencer as digital edges where the tester's 1 ns ramp
       crosses vdd/2, because the ramp's breakpoints cost three quarters of the time points and
       the bridge's crossing time moved with the step. trtol above 1 was found to have no effect
       in a deck with XSPICE devices. The tolerances were chosen by a run at half of them.
     - ``make tolerance``: the scan at every corner at the chosen tolerance, at half of it, and
       with the analog clock, with the largest per-unit shift. On the drawn array the half run
       moved no unit by more than 3.28 uV (ff), recorded in doc/notes/scan-tolerance.rst. The
       analog-clock run on the drawn array stands in signoff/pending.
   * - L2
     - The noise testbench's DC loop held V(sum) - V(ota_out) = vlevel, so its high hold run
       sat at ota_out = 0.6 V, and the 1.2 V level was never simulated.
     - serious
     - The loop holds ota_out = sum + vlevel, and each hold figure is printed beside its output
       level.
     - noise row, and the project row noise_high_level (the high level within 10 mV of
       Vcm + 0.3 V). A copy with the loop turned back reads 600 mV off.
   * - L3
     - The wake-up figure was the sequencer's count at every corner, and a dead bias also passed
       the comparison with the test-mode repeat. The power-down lasted 1 us from an operating
       point.
     - serious
     - 20 us of power-down under reset, with the node levels and their drift printed. The figure
       is printed only when both Vn of the first pair lie within 0.3 V +- 5 % and the pair lies
       within 60 uV of its repeat, and the miss is printed beside it.
     - wakeup row at every corner, and the planted fault bias_pulldown_on_pin, which the row
       catches at every corner.
   * - L4
     - lifecap_bias grounded its ibias input in power-down. With 5 pF on the pin the first pair
       missed its repeat by 112 to 117 uV and the wake-up took 4.63 us at tt and ss.
     - serious
     - The input branch stays on in power-down and holds the pin at its operating voltage. Only
       the output mirrors are switched, at their gates. Every bench-fed pin (ibias, vref1, vcm)
       carries 5 pF in every testbench and in the scan.
     - wakeup row at every corner, pd_current row at ff, doc/notes/bias-power-down-pin.rst.
   * - L5
     - The active current leaves out the sequencer, which runs as RTL in d_cosim.
     - minor
     - The power testbench simulates the synthesised sequencer on the kit's cells as extracted
       from their layout, fed from its own vccd source, and counts its current in the active
       figure. The routed sequencer is not simulated (signoff/pending).
     - active_current row at tt and pd_current row at ff. The testbench prints the sequencer's
       share (seq_current_ma) beside the total, averaged from the first to the third rising
       edge of valid in the field scan.
   * - L6
     - Once drawn, 0.2 fF of coupling that differs between units, from the OTA output to one
       top plate or from one moving bottom-plate wire to the summing net, moves that unit by
       0.02 %.
     - serious, for the layout
     - Every unit site is the same tile. The summing bus runs on metal 5 and the output line on
       metal 4 in the channels, crossing every tile the same way, and the feedback site's
       wiring passes no single unit.
     - The array's own row array_charge_match in signoff/lifecap_array.toml (charge per unit
       against its read-back capacitance, at most 0.005 %), and the planted layout fault
       top_strap_beside_out, which that row catches.
   * - L7
     - lifecap/scan.py kept its own table of corners and its own kit header for ``make scan``.
     - minor
     - ``make scan``, ``make tolerance`` and ``make plots`` run the scan through ``signoff
       sim``, which gives the corner, models and netlist.
     - Read. The scan refuses to run outside signoff.
   * - L8
     - The lifecap_bias comment called the mirror self-biased, and the droop testbench's
       junction list left out the held unit's top-plate junctions.
     - minor
     - Comment corrected. The droop testbench finds every junction on the held island (sum and
       top0) by net, on the schematic and on the extracted array.
     - droop row at ff, which prints the junction sum and count beside the droop.

Cases found while mending the first whole circuit
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The array's charge testbench integrated its holding source's current after the run.
       ngspice steps at first order after each breakpoint while the measure integrates by the
       trapezoidal rule, so identical tiles read 0.053 % apart at reltol 5e-5.
     - serious, for the testbench
     - An integrating meter holds the summing net and keeps the charge as a state, read from a
       waveform written at full precision. The testbench integrates with gear at reltol 2e-5.
     - doc/notes/array-charge-meter.rst, whose tolerance table shows the scatter settle below
       1e-5.
   * - M2
     - A digital clock into d_cosim made Icarus run ahead of an analog step that was later
       rejected ("time reversal").
     - serious, for the scan
     - A breakpoint 10 ps before every clock edge.
     - The scan treats any error line of the ngspice log as a failed run.
   * - M3
     - The first drawn array put 45 fF in parallel with every unit, because Magic counts metal 4
       over metal 3 across the capm as wiring, so a unit set to 0.5 % read 0.022 % low.
     - serious, for the layout
     - The top plate is reached through a small metal 4 patch at the capm edge.
     - doc/notes/layout-unit-parallel-capacitance.rst, array_charge_match.
   * - M4
     - On the extracted array the scan's half run moved unit 9 by 43 uV at ss, because nearly
       every charge there lies below chgtol and the error allowance of the truncation test is set
       by reltol times chgtol. An isolated top plate keeps what that test lets through.
     - serious, for the scan
     - reltol 1.25e-4 at the default chgtol, chosen by half runs at every corner.
     - ``make tolerance``, doc/notes/scan-tolerance.rst.
   * - M5
     - On the first drawn array the feedback site's four inputs ran under unit 8's bottom plate
       only, so unit 8 read 0.044 % at ss in the array's charge row and 0.045 % in the scan.
     - serious, for the layout
     - The inputs run the width of every core row, like the select lines, with a grounded riser
       between the feedback site's reset wiring and its neighbour, and the dummies carry the
       risers that a unit has.
     - array_charge_match at every corner, doc/notes/layout-feedback-site-coupling.rst.
   * - M6
     - The OTA stability testbench stopped at the first step of its hold transient at two corner
       crossings, so the row gave no figure there.
     - minor, for the testbench
     - 1 Ohm in series with the DC loop inductor.
     - The project row ota_phase_margin_ff_low_supply, doc/notes/ota-stability-step-start.rst.
   * - M7
     - On the drawn array, ss mismatch sample 4 of the scan read 0.0229 % against 0.02 %. The
       charge that the 5 um top-plate switch leaves on the isolated top plate depends on how
       stiffly the reference switch holds the bottom plate, which differs between the halves, and
       the tiles' gating edges and reference switches spread it by about 25 aC from unit to unit.
     - serious, for the circuit
     - The top-plate switch is small: pfet 1 um, nfet 0.42 um (26 kohm at ss, 13 time constants
       in the reset ticks). This departs from the plan's 5 kOhm for every array gate: a switch of
       least length carries a channel charge that grows as its resistance falls, so both cannot
       be met by sizing alone.
     - unit_error with four mismatch samples a corner, doc/notes/unit-top-switch-spread.rst.

Review of the complete circuit
------------------------------

The complete circuit (drawn array, readout model, the sequencer's testbenches and flow, the
datasheet) was reviewed in the same way, by reading it and by rerunning its CI on a clean clone,
on eight cores and on two.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The kit's MOS switches make 8 to 13 % less channel noise than kT/C at zero Vds, and the
       noise testbench took the unit's and the island's sampled terms through them, while its
       own kT/C check sampled through a resistor. The noise row read 204.5 uV at ff where about
       211 uV is physical.
     - serious
     - The sampled terms come from capacitance: kT/Cn of the testbench's unit-sized check
       capacitor at the corner, and kT (Cfb + Cp)/Cfb^2 with Cp/Cfb from the testbench's own AC
       run. The switch runs are printed beside them.
     - noise row at every corner at 85 C, and noise_sampled_unit, which is now the kT/Cn that
       the total counts. doc/notes/noise-margin-summing-node.rst.
   * - N2
     - model_agreement compares ratios, in which every term common to the units cancels, so a
       model without offset, parasitic, injection, gain or K would pass it.
     - serious
     - The model testbench prints the worst |Vn_model - Vn_transistors| over the units, and the
       worst held half beside it.
     - The project row model_vn_agreement (30 uV) at every corner, and tests/test_model_vn_row.py:
       on the block figures and transistor scan of a tt run, the full model is 1.79 uV off, a
       model without the island's hold charge 1256 uV and one with an ideal amplifier 64.4 uV.
   * - N3
     - The model's planted fault top_plate_full_met4 was caught only because Magic extracts
       metal 4 over the capm as coupling to metal 3, which in silicon the plate shields.
     - minor
     - Replaced by bottom_strap_under_sum: a metal 4 strap on every bottom tab under the summing
       bus, DRC and LVS clean, which adds 4.1 fF from each unit's bottom plate to the summing
       node and its own top plate.
     - stage_additive_term fails at tt, ss and ff with it (K 2.47, 2.20 and 2.82 mV against 1.26,
       1.12 and 1.46 mV without, measured outside CI). doc/notes/layout-fault-strap-length.rst.
   * - N4
     - Case M1 gave the charge testbench's reltol as 1e-5; lifecap_bias's comment put the bottom
       drains 0.2 V above vdsat; doc/statistics.rst did not name the kit's model set; the sum
       wire between the array and the OTA had no load.
     - minor
     - Texts corrected (the drop resistor keeps its size, doc/notes/bias-drop-resistor.rst, since
       a larger one lifts the output floor past the OTA's diode at ss); 10 fF on the sum wire in
       lifecap_top and in the testbenches that wire the blocks themselves.
     - Read.
   * - N5
     - On two cores CI failed: the monitor's configuration, started at a lower priority beside
       the array's, starved, and its first scans hit their time-outs. CI needed 200 CPU-minutes
       there.
     - serious, for delivery
     - .ci/run runs the monitor beside the drawn blocks only with six cores or more, and else
       one configuration at a time on every core; every long time-out leaves room for a slower
       machine; every testbench prints its ngspice CPU, tabulated by ``make ci-cpu``; .ci/run
       prints its CPU beside its wall time.
     - The CI runs in the README and doc/notes/ci-time.rst: commit 514a8ce passed on 8 cores
       in 1368 s and 140 CPU-minutes; commit 6b25cb8 passed under ``taskset -c 0,1`` on an idle
       machine in 94 min and 178 CPU-minutes, and on 8 cores in 2024 s and 205 CPU-minutes, with
       its unchanged testbenches taking 1.2 to 1.9 times their earlier CPU. CI's time, its CPU
       and the scan's CPU stay in signoff/pending with their figures and the attempts.
   * - N6
     - Switched off in power-down and on with wake, as the datasheet allowed, the bench current
       leaves the first CDS pair at ss outside 0.02 %.
     - minor, for the datasheet
     - Pins and operating conditions require it through power-down.
     - Read.

Cases found while drawing the core
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The first OTA layout tied its end dummies to the strips beside them, the fold, mirror and
       sink nodes, and Magic counts a net's whole diffusion again on a shorted dummy. The reset
       phase margin fell from 69 to 62 deg.
     - serious, for the layout
     - No dummy puts diffusion on a fast node: the input pair has its tail outside, and a dummy
       beside a fast strip is an off device on the rail, listed in the schematic.
     - ota_reset_phase_margin at every corner, and the planted fault mim_shield_on_mirror that
       it catches. doc/notes/layout-ota-dummies.rst.
   * - D2
     - The drawn buffer wired its follower inside the cell, so the stability testbench could no
       longer break its loop on the extracted layout.
     - serious, for the testbench
     - lifecap_buffer is the amplifier with inn as a port, and the follower is wired by its
       instance.
     - buffer_phase_margin on the extracted buffer at every corner.
   * - D3
     - With digital clock edges the wake-up testbench's wake edge fell on a clock edge, and the
       figure moved by one tick with the order of two events.
     - minor, for the testbench
     - The wake edge rises 10 ns before a clock edge, and the figure is taken from it.
     - wakeup row; doc/notes/droop-wakeup-digital-clock.rst.
   * - D4
     - The planted bias fault patched the schematic alone, which no longer reaches a simulation
       of the drawn block and breaks its LVS instead.
     - serious, for the fault
     - The patch draws the same slip in the layout script.
     - The fault's entry, which rebuilds the layout; doc/notes/layout-fault-bias-pulldown.rst.
   * - D5
     - On the drawn core at ff the hold step overshoots by 0.7 mV at 200 ns before it settles, and
       the stage's fit of the settling time constant between 100 and 200 ns found no decay, so
       the model testbench stopped.
     - serious, for the testbench
     - The fit takes the first of three 100 ns windows in which the error keeps its sign and
       shrinks.
     - model and stage testbenches at every corner; a test with an early overshoot.
   * - D6
     - No DRC and LVS clean slip of the buffer's layout fails its settling row, which the source
       (the OTA's output into 6 pF) and the tester pin set.
     - minor
     - The new blocks' layout fault is the OTA's (D1).
     - doc/notes/buffer-settling-fault.rst.
