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

Every figure below comes from the schematic (hand-written transistor netlists with junction
areas and estimated wire loads). Nothing is drawn or extracted yet. Each was printed by
`signoff sim signoff/lifecapmonitor.toml BENCH --corner CORNER --samples 0` on the commit that
carries this table, one bench at one corner; the rows at the other corners are still to be run
and stand in `signoff/pending` or are judged by CI.

| Row | Limit | Figure | Bench, corner | Netlist |
|---|---|---|---|---|
| function_typical (worst per-unit ΔCn/<C> error) | ≤ 0.02 % | SCAN_TT | scan, tt | schematic |
| noise per CDS result, 85 C | ≤ 250 µVrms | 184 µV | noise, tt at 85 C | schematic, .noise estimate |
| wake-up to the first CDS pair | ≤ 3 µs | 2.63 µs | wakeup, tt | schematic |
| held-output droop, 20 µs | ≤ 100 µV | 11 µV | droop, ff (1.98 V, 85 C) | schematic |
| analog power-down current, bias off | ≤ 500 nA | PD_FF | power, ff (1.98 V, 85 C) | schematic |
| active supply current | ≤ 1.0 mA | 0.370 mA | power, tt | schematic |
| OTA phase margin, hold | ≥ 60° | 87.4° | ota_stability, tt | schematic |
| OTA phase margin, reset (β = 1), project row | ≥ 60° | 68.4° | ota_stability, tt | schematic |
| buffer phase margin, 1 kΩ and 20 pF | ≥ 60° | 80.1° | buffer_stability, tt | schematic |

Run times on this machine: one field scan takes SCAN_CPU of ngspice CPU time on one thread
(target 5 minutes), and the last full CI run (`.ci/run`) took CI_TIME.

## Use

| Command | What it does |
|---|---|
| `make scan` | field scan of the sixteen units at typical on transistors, with the sequencer in the loop; prints each unit's set, true and read ΔCn/<C>, its error and the worst error (`CORNER=ss` or `ff` for the others) |
| `make test` | the sequencer's Icarus testbench and the Python tests of the measurement code |
| `make` | builds the sequencer for co-simulation and its testbench |
| `make plots` | regenerates the datasheet plots in doc/plots (needs matplotlib, installed on first use) |
| `make signoff` | `signoff run` of the whole configuration |

Both `make scan` and `make test` install what they need on a fresh machine (pytest is installed
with pip on first use).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with pytest, the
sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the
specification from the project's own benches (`signoff help`). The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which CI prints.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: lifecap_array, lifecap_ota, lifecap_buffer, lifecap_bias, and lifecap_top, which joins them with the sequencer's output drivers |
| rtl/ | lifecap_sequencer.sv |
| benches/ | ngspice testbenches of the sign-off rows, and the sequencer's d_cosim wrapper |
| lifecap/ | measurement code: unit editing, record reading, ΔCn/<C>, the field scan bench and the waveform plot |
| tests/ | Python tests with their inputs in tests/cases, the sequencer's Icarus testbench |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| doc/ | datasheet, design review table, design notes, plots |

The reference for the measurement is "A Precision Mismatch Measurement Technique for Integrated
Capacitor Array Using a Switched Capacitor Amplifier", section II.A.
