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
Every figure in the table is from one run, `.ci/run` on a clean clone of commit 6b25cb8 on 8 cores,
started with an empty HOME and a bare system PATH. In that run `signoff run` ended SIGNOFF PASS for
all five configurations (lifecapmonitor, lifecap_array, lifecap_ota, lifecap_buffer and
lifecap_bias), every planted fault was caught, and the run exited 0. Every figure but the active
current's is the same, to its last printed digit, as in the run of commit 514a8ce, whose
testbenches differ only in the power testbench's sequencer cells. Later commits change only
documents, signoff/pending and generated records. In every testbench the
array, the OTA, the buffer and the bias block are their extracted layouts (capacitance only), and
lifecap_top keeps estimated loads only for the wires between the blocks: the "extracted core" of
the Source column. signoff itself labels the noise and power rows "met on the schematic", because
the noise testbench adds its own kT/C check capacitor and the drivers in lifecap_top (buf_2, buf_4
and inv_2) come from the kit's schematic netlists. The corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C)
and ff (1.98 V, 85 C); the noise rows are .noise estimates at 85 C. The datasheet's characteristics
table (doc/characteristics.rst) is generated from the same run.

The Before column is the run that closed the specification, `.ci/run` on a clean clone of commit
56ef1a8, in which only the array was drawn and the OTA, buffer and bias were schematics with
estimated loads.

| Row | Limit | Worst | At | Range over the run | Before (56ef1a8) | Bench | Source |
|---|---|---|---|---|---|---|---|
| function_typical, worst per-unit ΔCn/<C> error | ≤ 0.02 % | 0.0024 % | tt | | 0.0024 % | scan | extracted core |
| function_corners | ≤ 0.02 % | 0.0030 % | ff | 0.0024 to 0.0030 % | 0.0030 % | scan | extracted core |
| unit_error, transistor and MIM mismatch, 4 samples a corner | ≤ 0.02 % | 0.0110 % | ss, sample 4 | 0.0032 to 0.0110 % | 0.0077 % | scan | extracted core |
| unit_error_slow_cold (stretch) | ≤ 0.01 % | 0.0026 % | ss | | 0.0024 % | scan | extracted core |
| model_agreement, model against transistors on the ratio | ≤ 0.01 % | 0.00077 % | ff | 0.00027 to 0.00077 % | 0.00075 % | model | model and extracted core |
| model_vn_agreement, model against transistors on Vn, project row | ≤ 30 µV | 3.92 µV | ff | 1.63 to 3.92 µV | new row | model | model and extracted core |
| stage_additive_term K, project row | ≤ 2 mV | 1.46 mV | ff | 1.13 to 1.46 mV | 1.45 mV | stage | extracted core |
| noise per CDS result, also a [[goal]] at 200 µV | ≤ 250 µVrms | 195.9 µV | ff | 176.7 to 195.9 µV | 204.5 µV (about 211 µV at physical kT/C) | noise | extracted core |
| noise_sampled_unit, project row | ≥ 40 µV | 66.3 µV | ss | 66.3 to 74.9 µV | 58.7 µV (then through the switch model) | noise | extracted core |
| noise_high_level, project row | ≤ 10 mV | 0.044 mV | ss | 0.029 to 0.044 mV | 0.046 mV | noise | extracted core |
| wakeup, from 20 µs of power-down with ibias on to the first CDS pair | ≤ 3 µs | 2.51 µs | every corner | first pair 0 to 5.1 µV off its repeat | 2.63 µs (0.4 to 2.4 µV) | wakeup | extracted core |
| droop, held output over 20 µs | ≤ 100 µV | 9 µV | ff | | 10 µV | droop | extracted core |
| pd_current, vdda, bench bias off | ≤ 500 nA | 7.5 nA | ff | | 5.3 nA | power | extracted core |
| active_current, sequencer on kit cells extracted from their layout | ≤ 1.0 mA | 0.404 mA | tt | sequencer's share 0.0227 mA | 0.382 mA | power | extracted core, sequencer's cells extracted |
| ota_phase_margin, hold | ≥ 60° | 84.6° | ff | 84.6 to 93.6° | 84.9° | ota_stability | extracted core |
| ota_reset_phase_margin (β = 1), project row | ≥ 60° | 68.5° | tt | 68.5 to 69.3° | 66.8° | ota_stability | extracted core |
| ota_phase_margin_ff_low_supply, project row (ff, 1.62 V, 85 C) | ≥ 60° | 85.9° | ff, 1.62 V | | 86.2° | ota_stability | extracted core |
| buffer_phase_margin, 1 kΩ and 20 pF | ≥ 60° | 71.1° | ff | 71.1 to 89.4° | 72.9° (schematic) | buffer_stability | extracted buffer and bias |
| sequencer_bench, failures | 0 | 0 | | 16 cases | 0 | sequencer | RTL and model |
| sequencer_reset, unknown outputs | 0 | 0 | | RTL 0, gate-level netlist 0 | 0 | sequencer_reset | RTL and netlist |
| flow_violations | 0 | 0 | | | 0 | flow | routed sequencer |
| setup_slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | 47.28 ns | slow | 47.28 to 49.00 ns | 47.29 ns | flow | routed sequencer |
| hold_slack | ≥ 0 ns | 0.106 ns | fast | 0.106 to 0.593 ns | 0.106 ns | flow | routed sequencer |
| array_charge_match, the array alone (signoff/lifecap_array.toml) | ≤ 0.005 % | 0.00025 % | ff | 0.00014 to 0.00025 % | 0.00071 % | array_charge | extracted array |
| ota_dc_gain, the OTA alone at out 0.9 and 1.2 V (signoff/lifecap_ota.toml) | ≥ 63.5 dB | 75.9 dB | ss | 75.9 to 79.4 dB | new row | ota_gain | extracted OTA |
| buffer_settling_time to 10 µV at the tester pin (signoff/lifecap_buffer.toml) | ≤ 400 ns | 298.9 ns | ss | 295.5 to 298.9 ns | new row | buffer_settling | extracted buffer |
| bias_current_error, outputs against the bench current (signoff/lifecap_bias.toml) | ≤ 10 % | 0.18 % | ff | 0.03 to 0.18 % | new row | bias_currents | extracted bias |
| DRC (KLayout deck and Magic), LVS of the four drawn blocks | 0 errors, match | 0, match | | | array only | | drawn |
| area: array, OTA, buffer, bias | reported | 30,524, 5,388, 3,603, 1,284 µm² | | analog core 40,799 µm² | array 30,524 µm² | | drawn |
| sequencer core area | reported | 6,314 µm² | | die 7,123 µm², cells 2,900 µm², 325 cells | 6,681 µm² | flow | routed |

Rows that moved the wrong way, and why, as far as was run: unit_error's worst mismatch sample rose
from 0.0077 to 0.0110 % (ss sample 4, unit 15). The mismatch draws follow the netlist's device
list, and the drawn OTA, buffer and bias carry 271 transistors in place of 56, so the samples are
other arrays than before; the same sample read 0.0108 % in the first run of the drawn core with a
4-tick wake count, so the wake count is not the cause. An earlier spread of this kind at ss was
traced to the tiles' own mismatch (doc/notes/unit-top-switch-spread.rst); this one was not traced
further. On the extracted blocks buffer_phase_margin lost 1.8° and the hold phase margin 0.3°,
pd_current rose by 2.2 nA and the active current by 0.009 mA, and unit_error_slow_cold moved from
0.0024 to 0.0026 %; their causes within the drawn blocks were not traced. Each still meets its
limit with the margin in the table.

The planted faults were caught in that run: bias_pulldown_on_pin (a pull-down on the bias pin,
drawn in the bias block's layout and netlist) by the wakeup row at every corner,
bottom_strap_under_sum (a metal 4 strap on every bottom tab under the summing bus) by
stage_additive_term, mim_shield_on_mirror (a metal 2 plate under the OTA's load MIM joined to the
mirror line) by ota_reset_phase_margin, sample_ends_with_reset by sequencer_bench, and
top_strap_beside_out by array_charge_match. The model with a charge term removed fails
model_vn_agreement (tests/test_model_vn_row.py: 1256 µV without the hold charge, 64.4 µV with an
ideal amplifier, against 1.79 µV for the whole model, on the records of a model run at tt of commit
1b1062e kept in tests/cases).

CI time and CPU: the run of commit 6b25cb8 that made the table took 2024 s on 8 cores and 12,358 s
of CPU (205 CPU-minutes, as `.ci/run` prints it). Under `taskset -c 0,1` on a clean clone of the
same commit, with nothing else running on the machine, every configuration ended SIGNOFF PASS in
5660 s (94 min 20 s) and 10,717 s of CPU (178 CPU-minutes). The run of commit 514a8ce took 1368 s
and 140 CPU-minutes on 8 cores. Between those runs only the power testbench changed, yet every
other testbench took 1.2 to 1.9 times more CPU in the later 8-core run, so the machine's speed,
not the change, set most of the difference. The 30 minute budget on 8 cores and the 180
CPU-minute aim are met in some runs and missed in others, and both stand in `signoff/pending`.
The first run of the drawn core (commit 65e390c, sparse solver) took 2874 s and 299 CPU-minutes
and ended SIGNOFF FAIL for lifecapmonitor (each cause mended since); the run of 56ef1a8 took
1935 s. Where the CPU goes, per testbench and fault, is in doc/ci_cpu.rst (generated from the
8-core run of 6b25cb8) and doc/notes/ci-time.rst.

Scan CPU time: the fifteen scans took 242 to 320 s of ngspice CPU each in the 8-core run of
514a8ce, 385 to 456 s in the 8-core run of 6b25cb8, and 276 to 388 s in its 2-core run on an idle
machine, for the same decks. The 5 minute target is not shown at every corner and stands in
`signoff/pending` (doc/notes/scan-cpu-time.rst).

The power testbench runs the synthesised sequencer on the kit's cells as extracted from their
layout (junctions and cell wiring), which raised its share of the active current at tt from
0.0100 mA on the kit's schematic cells to 0.0227 mA, and the total from 0.391 to 0.404 mA. The
sequencer as routed by the flow, with its clock tree, hold buffers and wiring extracted, drew
44.6 µA against 22.9 µA in a run of the sequencer alone at tt outside the project; it is not
simulated in the testbench and stands in `signoff/pending`
(doc/notes/power-sequencer-cell-junctions.rst).

Records of runs outside CI: `make crossings` at commit 514a8ce, its power testbench rerun at commit
a7deea7 with the extracted sequencer cells (doc/crossings.rst: every row met at all five crossings
on the extracted core; noise at most 197.7 µV, reset phase margin at least 64.6°, the first pair of
the wake-up 0.1 to 7.0 µV off its repeat, array charge at most 0.00066 %, active current at most
0.418 mA), `make mismatch` at commit 94bc6de (doc/mismatch.rst: 16 samples at tt on the extracted
core, worst 0.0061 %),
`make tolerance` at commit 514a8ce (doc/notes/scan-tolerance.rst: largest shift of a unit's Vn at
half the tolerance 3.67 µV, with the analog tester clock 4.45 µV, both at ff, against 5 µV). The
following records predate the drawn OTA, buffer and bias and were not rerun on them: the readout
model's records, whose figures come from the model: `make averaging` at commit 19224fe
(doc/averaging.rst: σ of ΔCn/<C> 0.057 to 0.068 % from one CDS pair and 0.0063 to 0.0092 % from the
mean of 64, at the noise of that commit, 204.5 µV at ff) and `make statistics` at commit 9ba8d50
(doc/statistics.rst: 300 arrays, spread of ΔCn/<C> 0.0204 to 0.0239 % by unit, repeatability at 100
samples 0.0075 to 0.0108 % against the published 0.0025 %).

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
| `make tolerance` | the scan at tt, ss and ff at its tolerance, at half of it and with an analog tester clock, printing the largest per-unit shift (about 40 minutes on 6 cores) |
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
