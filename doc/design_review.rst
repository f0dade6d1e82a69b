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
       The sequencer's Icarus testbench strobes during a half and during the wake count and
       enters test mode mid-scan. The sequencer bench around the readout model is not built yet.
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
     - The figure ends at the first CDS pair within 60 uV of its repeat. The wake count is
       8 ticks. The repeat is a biased test-mode run later in the same transient.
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
     - README, results table.
   * - 8
     - The model carries only what CDS cancels, so it predicts almost no error, while 35 uV of
       settling, asymmetry and coupling miss the model agreement row.
     - serious
     - The model also carries the additive term K from block runs at both reference levels and
       the settling residue.
     - model_agreement row. The readout model is not built yet.
   * - 9
     - valid rose 187.5 ns after the charge transfer began, before the output had settled.
     - minor
     - valid in tick 15 only.
     - Sequencer Icarus testbench. The scan samples at the end of tick 15.
   * - 10
     - The last sample is taken on the edge that asserts pd, and the buffer moves the pin within
       1 ns.
     - minor
     - One idle tick with hold open before pd.
     - Sequencer Icarus testbench, and unit 15's error in the scan.
   * - 11
     - The switch on-resistance target was set at 1.2 V, where the PMOS conducts alone, while
       four of the gates pass 0.9 V.
     - minor
     - Ron at most 5 kOhm at 0.9 V and 1.2 V, ss, 1.62 V, -40 C. At 0.9 V and -40 C the NMOS
       is off (body effect), so every array switch is an LVT transmission gate whose 5 um PMOS
       carries the level alone.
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
