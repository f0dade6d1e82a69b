# lifecapmonitor

lifecapmonitor is an on-die matching monitor for MIM capacitors on SKY130. It reads the relative
deviation ΔCn/<C> of each of sixteen 1 pF units (sky130_fd_pr__cap_mim_m3_1) to 0.02 % with a
parasitic-insensitive switched-capacitor stage of gain 1 and correlated double sampling (CDS).
Each unit is measured twice, once with its bottom plate sampled at Vref1 (1.2 V) and once at Vcm
(0.9 V), with identical switching in both halves, so offset, top-plate parasitic and switch
injection cancel in the difference Vn = (Cn/Cfb)(Vref1 − Vcm). A production tester drives it in
test mode, one half-measurement per strobe. In the field it wakes, scans the sixteen units in
32 µs and powers down.

```
 bench:  ibias 10 uA     vref1 1.2 V   vcm 0.9 V                     tester pin
            |               |            |                          1 kOhm  20 pF
      +-----+-----+   +-----+------------+------+  sum  +-----+ out +--------+ pad
      | bias      |   | array: 16 unit tiles,   |------>| OTA |---->| buffer |--[1k]--+--||--
      | mirror,pd |   | feedback unit + reset,  |<------|     |     |        |
      +-----------+   | reference line, dummies |  out  +-----+     +--------+
            ^ pd      +------------^------------+
            |                      | sel0..15, reset, sample, sample_wide, hold, ref_vref1, ref_vcm
  clk 16 MHz, rst_n, wake, tm, strobe --> lifecap_sequencer (SystemVerilog) --> valid, frame, busy
```

## Results

Every figure below is from one run, `.ci/run` on a clean clone of commit 56ef1a8, started with
an empty HOME and a bare system PATH. Later commits change documents and signoff/pending, and
two commits after the run move shared code without changing a testbench's deck or figure: the
model testbench's scan deck prints the feedback unit through the scan's own deck writer (the deck
written for tt is the run's, line for line), the readout model's testbench is compiled by the
project's Icarus helper, the two sequencer testbenches share its run-folder code, and the
three Icarus testbench tops connect the sequencer and the model by name (`.*`). After them
`make test` passed, the planted logic fault still failed the sequencer testbench (12 failures),
and the stage testbench at tt printed K = 1.2533 mV, as in the run; CI was not rerun on them.
In that run `signoff run` ended SIGNOFF PASS for both configurations, lifecapmonitor and lifecap_array,
with every planted fault caught, and the run exited 0. It took 32 min 15 s on 8 cores (1935 s), over the 30 minute budget, which stands in `signoff/pending`. In every testbench that
contains the array, the array is its extracted layout (capacitance only) and the OTA, buffer and
bias block are schematics with junction areas and estimated wire loads; signoff names such a run
"on the schematic". buffer_phase_margin has no array and is schematic only. The corners are tt
(1.8 V, 27 C), ss (1.62 V, −40 C) and ff (1.98 V, 85 C). The noise rows are .noise estimates at
85 C. The datasheet's characteristics table (doc/characteristics.rst) is generated from the same
run and gives min, typical and max for every row.

| Row | Limit | Worst | At | Range over the run | Bench | Source |
|---|---|---|---|---|---|---|
| function_typical, worst per-unit ΔCn/<C> error | ≤ 0.02 % | 0.0024 % | tt | | scan | extracted array |
| function_corners | ≤ 0.02 % | 0.0030 % | ff | 0.0024 to 0.0030 % | scan | extracted array |
| unit_error, transistor and MIM mismatch, 4 samples a corner | ≤ 0.02 % | 0.0077 % | ss, sample 4 | 0.0023 to 0.0077 % | scan | extracted array |
| unit_error_slow_cold (stretch) | ≤ 0.01 % | 0.0024 % | ss | | scan | extracted array |
| model_agreement, model against transistors | ≤ 0.01 % | 0.00075 % | ff | 0.00026 to 0.00075 % (residue 0.77 to 2.21 µV) | model | model and extracted array |
| stage_additive_term K, project row | ≤ 2 mV | 1.45 mV | ff | 1.09 to 1.45 mV | stage | extracted array |
| noise per CDS result | ≤ 250 µVrms | 205 µV | ff | 178 to 205 µV | noise | extracted array |
| noise_sampled_unit, project row | ≥ 40 µV | 58.7 µV | ss | 58.7 to 68.3 µV | noise | extracted array |
| noise_high_level, project row | ≤ 10 mV | 0.046 mV | ss | 0.033 to 0.046 mV | noise | extracted array |
| wakeup, from 20 µs of power-down to the first CDS pair | ≤ 3 µs | 2.63 µs | ff | 2.6259 µs at every corner | wakeup | extracted array |
| droop, held output over 20 µs | ≤ 100 µV | 10 µV | ff | | droop | extracted array |
| pd_current, vdda, bench bias off | ≤ 500 nA | 5.3 nA | ff | | power | extracted array |
| active_current, sequencer as kit-cell transistors counted | ≤ 1.0 mA | 0.382 mA | tt | sequencer's share 0.0100 mA | power | extracted array |
| ota_phase_margin, hold | ≥ 60° | 84.9° | ff | 84.9 to 95.0° | ota_stability | extracted array |
| ota_reset_phase_margin (β = 1), project row | ≥ 60° | 66.8° | tt | 66.8 to 68.1° | ota_stability | extracted array |
| ota_phase_margin_ff_low_supply, project row (ff, 1.62 V, 85 C) | ≥ 60° | 86.2° | ff, 1.62 V | | ota_stability | extracted array |
| buffer_phase_margin, 1 kΩ and 20 pF | ≥ 60° | 72.9° | ff | 72.9 to 90.9° | buffer_stability | schematic |
| sequencer_bench, failures | 0 | 0 | | 16 cases | sequencer | RTL and model |
| sequencer_reset, unknown outputs | 0 | 0 | | RTL 0, gate-level netlist 0 | sequencer_reset | RTL and netlist |
| flow_violations | 0 | 0 | | | flow | routed sequencer |
| setup_slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | 47.29 ns | slow | 47.29 to 49.00 ns | flow | routed sequencer |
| hold_slack | ≥ 0 ns | 0.106 ns | fast | 0.106 to 0.592 ns | flow | routed sequencer |
| array_charge_match, the array alone (signoff/lifecap_array.toml) | ≤ 0.005 % | 0.00071 % | ss | 0.00041 to 0.00071 % | array_charge | extracted array |
| lifecap_array DRC (KLayout deck and Magic), LVS | 0 errors, match | 0, match | | | | drawn |
| lifecap_array.area_um2 | reported | 30,524 µm² | | | | drawn |
| sequencer core area | reported | 6,681 µm² | | die 7,460 µm², cells 2,972 µm² | flow | routed |

The planted faults were caught: bias_pulldown_on_pin by the wakeup row at every corner,
top_plate_full_met4 (a metal 4 strap over every top plate, drawn in the layout script) by
stage_additive_term, sample_ends_with_reset by sequencer_bench, and top_strap_beside_out by
array_charge_match. The model's fault is a slip in the layout script, because a hold gate drawn
too wide, tried first, moved K by only 5 µV (doc/readout_model.rst). Since that run the model's
fault is bottom_strap_under_sum (a metal 4 strap on every bottom tab under the summing bus),
because the old one was caught through metal 4 over the capm, which Magic extracts as coupling to
the bottom plate while the capm plate takes that field in silicon. With the new fault the stage
testbench read K = 2.47, 2.20 and 2.82 mV at tt, ss and ff, against 1.26, 1.12 and 1.46 mV
without it (Readout model, section Planted fault). CI was not rerun on it. The OTA's layout fault
mim_shield_on_mirror (a met2 plate under the load MIM joined to the mirror line) took the reset
phase margin to 59.1, 58.6 and 59.9° at tt, ss and ff in a run of the ota_stability testbench,
outside CI (Layout fault for the OTA's reset phase margin).

The sequencer's share of the active current comes from the kit's cell netlists, which carry no
junction areas or cell wiring; the same cells extracted from the kit's layout drew 22.7 µA
against 10.0 µA in a run of the sequencer alone at tt, which stands in `signoff/pending`
(doc/notes/power-sequencer-cell-junctions.rst).

Records of runs outside CI: `make tolerance` at commit fffe746 (doc/notes/scan-tolerance.rst:
largest shift of a unit's Vn at half the tolerance 3.61 µV, with the analog tester clock 4.21 µV,
both at ff, against 5 µV), the mismatch record at commit fffe746 (doc/mismatch.rst: 16 samples at
tt, worst 0.0070 %; the make target's two commands were run by hand with `-j 5` beside make
tolerance), `make crossings` at commit 0b32dd9 (doc/crossings.rst: every row met at all five
crossings, with the power testbench of that commit, which ran the sequencer in d_cosim), and the
readout model's records, whose figures come from the model: `make averaging` at commit 19224fe
(doc/averaging.rst: σ of ΔCn/<C> 0.057 to 0.068 % from one CDS pair and 0.0063 to 0.0092 % from
the mean of 64) and `make statistics` at commit 9ba8d50 (doc/statistics.rst: 300 arrays, spread
of ΔCn/<C> 0.0204 to 0.0239 % by unit, repeatability at 100 samples 0.0075 to 0.0108 % against
the published 0.0025 %).

CI time: 1935 s (32 min 15 s) on 8 cores, over the 30 minute budget. The array's charge
testbench and the wake-up testbench were shortened and the monitor's configuration runs at a
lower priority beside the array's, which took the array's configuration from about 2000 s to
809 s; the monitor's configuration is now the longest (spec 1610 s, faults 320 s). A run of
commit 06073dc, whose configuration lacked the logic fault's entry, took 1782 s with its faults
check at 153 s (doc/notes/ci-time.rst).

Scan CPU time: in this run the fifteen scans took 359 to 439 s of ngspice CPU on one thread each
with the machine full, and at the chosen tolerance three scans side by side on an idle machine
took 331 to 337 s, so the 5 minute target is not met and stands in `signoff/pending`
(doc/notes/scan-cpu-time.rst).

## Use

| Command | What it does |
|---|---|
| `make scan` | field scan of the sixteen units on transistors with the extracted array and the sequencer in the loop, through `signoff sim signoff/lifecapmonitor.toml scan --corner $(CORNER) --samples 0`; prints each unit's set, true and read ΔCn/<C>, its error and the worst error (`CORNER=ss` or `ff` for the others) |
| `make test` | the sequencer's self-checking testbench around the readout model and its reset test (RTL and gate-level netlist), and the Python tests of the measurement code |
| `make` | builds the sequencer for co-simulation, the readout model's testbench, the gate-level sequencer and its SPICE view (yosys, sky130_fd_sc_hd) and the layouts of the four drawn blocks (build/gds/) |
| `make layout` | the layouts of the array, the OTA, the buffer and the bias block from their scripts in layout/ (klayout.db) |
| `make layout-plot` | redraws the four blocks' pictures, doc/plots/*_layout.png, from the built layouts |
| `make flow` | the sequencer through the stock OpenROAD flow (flow/run.sh, sky130hd, slow and fast Liberty, 5 % derate), printing violations, slacks and areas |
| `make sequencer`, `make sequencer-reset` | the sequencer's two testbenches alone |
| `make plots` | redraws doc/plots/scan_waveform.png from a signoff scan at tt (needs matplotlib, installed on first use) |
| `make datasheet` | doc/characteristics.rst and the datasheet's plots of per-unit error, noise spectrum and wake-up, from the output folders of a whole `signoff run` of every configuration |
| `make ci-cpu` | doc/ci_cpu.rst, the ngspice CPU of every run of the last whole `signoff run` of each configuration, per testbench and per planted fault |
| `make tolerance` | the scan at tt, ss and ff at its tolerance, at half of it and with an analog tester clock, printing the largest per-unit shift (about 25 minutes on 8 cores) |
| `make mismatch` | 16 fixed-seed mismatch samples of the scan at tt, written to doc/mismatch.rst |
| `make crossings` | each block's shortest testbench at the crossings of the supply, temperature and passive ranges, written to doc/crossings.rst |
| `make averaging` | the readout model's repeatability from one CDS pair and from the mean of 64 at each corner, written to doc/averaging.rst |
| `make statistics` | the readout model on 300 fixed-seed arrays with the kit's MIM mismatch, and repeated scans of one array, written to doc/statistics.rst; `make repeatability-plot` draws doc/plots/repeatability.png |
| `make signoff` | `signoff run` of every configuration |

`make scan`, `make test` and `make` install what they need on a fresh machine (pytest with pip,
and the klayout module if the machine's `PYTHON_EXE` has none). A system python that refuses pip
installs (externally managed) needs pytest from apt (`python3-pytest`), which `.ci/run` installs.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys (with read_slang),
OpenROAD and the OpenROAD flow scripts under `FLOW_HOME` (platform sky130hd), Python 3 with
pytest, the klayout Python module (the machine's `PYTHON_EXE` has it), Magic and Netgen (used by
signoff for DRC, LVS and extraction), the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command
that judges every row of the specification from the project's own benches (`signoff help`). The
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which CI prints.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: lifecap_array, lifecap_ota, lifecap_buffer, lifecap_bias, and lifecap_top, which joins them with the sequencer's output drivers |
| layout/ | one klayout.db script a drawn block (lifecap_array, lifecap_ota, lifecap_buffer, lifecap_bias), the layout module they share (devices.py) and the script that draws their pictures |
| rtl/ | lifecap_sequencer.sv and its yosys synthesis script |
| model/ | the real-number readout model (lifecap_readout.sv) and its field-scan testbench |
| flow/ | the sequencer's OpenROAD configuration, constraints and run script |
| benches/ | ngspice testbenches of the sign-off rows, the sequencer's d_cosim wrapper, the crossing corners and the generator of the records of runs too long for CI |
| lifecap/ | measurement code: unit editing, record reading, ΔCn/<C>; the command testbenches (scan, stage, model, droop, wake-up, array charge, sequencer, sequencer reset, flow) and the tester-side circuit that droop and wake-up share, the gate-level netlist's SPICE writer, the records of the model, the tolerance run, the CI CPU record and the plot and table generators |
| tests/ | Python tests with their inputs in tests/cases, the sequencer's Icarus testbench and reset test, the planted faults in tests/faults |
| signoff/ | the sign-off configurations (lifecapmonitor of kind models, lifecap_array, lifecap_bias, lifecap_buffer and lifecap_ota of kind analog), the copied limits and the pending list |
| doc/ | datasheet and its characteristics table, readout model, sequencer testbenches, design review table, design notes, crossings, mismatch, averaging and statistics records, plots |

The reference for the measurement is "A Precision Mismatch Measurement Technique for Integrated
Capacitor Array Using a Switched Capacitor Amplifier", section II.A.
