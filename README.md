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
areas and estimated wire loads, since nothing is drawn or extracted yet. Each was printed by
`signoff sim signoff/lifecapmonitor.toml BENCH --corner CORNER --samples 0` on the commit that
carries this table, one bench at one corner, except the scans at ss and ff, which are
`make scan CORNER=ss` and `CORNER=ff` (the same bench outside signoff). The noise row is a
.noise estimate at 85 C at every corner. tt is 1.8 V and 27 C, ss 1.62 V and −40 C, ff 1.98 V
and 85 C.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function (worst per-unit ΔCn/<C> error, no mismatch) | ≤ 0.02 % | 0.0018 % | 0.0016 % | 0.0060 % | scan |
| unit error with transistor and MIM mismatch, 2 samples (the row wants 4 and the extracted array) | ≤ 0.02 % | 0.0035 % | | | scan |
| noise per CDS result, 85 C | ≤ 250 µVrms | 184 µV | 174 µV | 195 µV | noise |
| sampled unit noise seen by the noise testbench (project row) | ≥ 40 µV | 63 µV | 58 µV | 68 µV | noise |
| wake-up to the first CDS pair | ≤ 3 µs | 2.63 µs | 2.63 µs | 2.63 µs | wakeup |
| held-output droop over 20 µs | ≤ 100 µV | | | 11 µV | droop |
| analog power-down current, bias off | ≤ 500 nA | | | 8.7 nA | power |
| vccd power-down current (reported, no limit) | | | | 10.2 nA | power |
| active supply current, bias counted | ≤ 1.0 mA | 0.370 mA | | | power |
| OTA phase margin, hold | ≥ 60° | 87.4° | 96.6° | 84.5° | ota_stability |
| OTA phase margin, reset (β = 1), project row | ≥ 60° | 68.4° | 69.8° | 68.4° | ota_stability |
| buffer phase margin, 1 kΩ and 20 pF | ≥ 60° | 80.1° | 90.9° | 72.9° | buffer_stability |

The mismatch figure is the worst of two samples from
`signoff sim signoff/lifecapmonitor.toml scan --corner tt --samples 2`. CI runs the row with its
four samples at every corner. The extracted array, the readout model, the sequencer's own benches
and its flow are not built yet and stand in `signoff/pending`.

Run times on this machine: one field scan at tt took 372 s of ngspice CPU time on one thread
(251 s at ss, 346 s at ff), which is over the 5 minute target, and the last full CI run
(`.ci/run`) took CI_TIME.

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
