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

Every figure below comes from the schematic: hand-written transistor netlists with junction
areas and estimated wire loads, since nothing is drawn or extracted yet. All of them are from one
run, `.ci/run` on a clean clone of commit 99c1b41 (the circuits and benches of this commit), whose
`signoff run signoff/lifecapmonitor.toml` ended SIGNOFF OPEN with every failing row on the
pending list. The corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C) and ff (1.98 V, 85 C). The
noise rows are .noise estimates at 85 C at each corner.

| Row | Limit | Worst | At | Range over the run | Bench |
|---|---|---|---|---|---|
| function_typical, worst per-unit ΔCn/<C> error | ≤ 0.02 % | 0.0018 % | tt | | scan |
| function_corners | ≤ 0.02 % | 0.0072 % | ff | 0.0017 to 0.0072 % | scan |
| unit_error, transistor and MIM mismatch, 4 samples a corner (the row wants the extracted array) | ≤ 0.02 % | 0.0093 % | ff, sample 1 | 0.0023 to 0.0093 % | scan |
| unit_error_slow_cold (stretch) | ≤ 0.01 % | 0.0017 % | ss | | scan |
| noise per CDS result | ≤ 250 µVrms | 195 µV | ff | 174 to 195 µV | noise |
| noise_sampled_unit, project row | ≥ 40 µV | 58 µV | ss | 58 to 68 µV | noise |
| wakeup, to the first CDS pair | ≤ 3 µs | 2.63 µs | tt | 2.626 to 2.626 µs | wakeup |
| droop, held output over 20 µs | ≤ 100 µV | 11 µV | ff | | droop |
| pd_current, vdda, bench bias off | ≤ 500 nA | 8.7 nA | ff | | power |
| active_current, bias counted | ≤ 1.0 mA | 0.370 mA | tt | | power |
| ota_phase_margin, hold | ≥ 60° | 84.5° | ff | 84.5 to 96.6° | ota_stability |
| ota_reset_phase_margin (β = 1), project row | ≥ 60° | 68.4° | tt | 68.4 to 69.8° | ota_stability |
| buffer_phase_margin, 1 kΩ and 20 pF | ≥ 60° | 72.9° | ff | 72.9 to 90.9° | buffer_stability |

The power testbench also prints the vccd current in power-down, which carries the tile gating and
the drivers and has no limit (10.2 nA at ff, from `signoff sim signoff/lifecapmonitor.toml power --corner ff` on the same
circuits and testbench). The readout
model, the sequencer's own benches and its flow, and the extracted array are not built yet and
stand in `signoff/pending`.

Run times on this machine: one field scan at tt took 372 s of ngspice CPU time on one thread
when run alone (`signoff sim signoff/lifecapmonitor.toml scan --corner tt --samples 0`), which is
over the 5 minute target. Inside the CI run, with eight scans at a time, each scan took 390 to
531 s. The whole `.ci/run` took 17 min 39 s on 8 cores.

## Use

| Command | What it does |
|---|---|
| `make scan` | field scan of the sixteen units on transistors with the extracted array and the sequencer in the loop, through `signoff sim signoff/lifecapmonitor.toml scan --corner $(CORNER) --samples 0`; prints each unit's set, true and read ΔCn/<C>, its error and the worst error (`CORNER=ss` or `ff` for the others) |
| `make test` | the sequencer's Icarus testbench and the Python tests of the measurement code |
| `make` | builds the sequencer for co-simulation, its testbench and the array's layout (build/gds/lifecap_array.gds) |
| `make layout` | the array's layout from layout/lifecap_array.py (klayout.db) |
| `make layout-plot` | redraws doc/plots/lifecap_array_layout.png from the built layout |
| `make plots` | redraws doc/plots/scan_waveform.png from a signoff scan at tt (needs matplotlib, installed on first use) |
| `make tolerance` | the scan at tt, ss and ff at its tolerance, at half of it and with an analog tester clock, printing the largest per-unit shift (about 25 minutes on 8 cores) |
| `make mismatch` | 16 fixed-seed mismatch samples of the scan at tt, written to doc/mismatch.rst |
| `make crossings` | each block's shortest testbench at the crossings of the supply, temperature and passive ranges, written to doc/crossings.rst |
| `make signoff` | `signoff run` of both configurations |

`make scan`, `make test` and `make` install what they need on a fresh machine (pytest with pip,
and the klayout module if the machine's `PYTHON_EXE` has none).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with pytest, the
klayout Python module (the machine's `PYTHON_EXE` has it), Magic and Netgen (used by signoff for
DRC, LVS and extraction), the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command
that judges every row of the specification from the project's own benches (`signoff help`). The
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which CI prints.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: lifecap_array, lifecap_ota, lifecap_buffer, lifecap_bias, and lifecap_top, which joins them with the sequencer's output drivers |
| layout/ | the array's klayout.db layout script and the script that draws its picture |
| rtl/ | lifecap_sequencer.sv |
| benches/ | ngspice testbenches of the sign-off rows, the sequencer's d_cosim wrapper, the crossing corners and the generator of the records of runs too long for CI |
| lifecap/ | measurement code: unit editing, record reading, ΔCn/<C>; the command testbenches (scan, droop, array charge), the tolerance run and the waveform plot |
| tests/ | Python tests with their inputs in tests/cases, the sequencer's Icarus testbench, the planted faults in tests/faults |
| signoff/ | the two sign-off configurations (lifecapmonitor of kind models, lifecap_array of kind analog), the copied limits and the pending list |
| doc/ | datasheet, design review table, design notes, crossings and mismatch records, plots |

The reference for the measurement is "A Precision Mismatch Measurement Technique for Integrated
Capacitor Array Using a Switched Capacitor Amplifier", section II.A.
