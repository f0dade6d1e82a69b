PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/lifecapmonitor.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
CROSSINGS := ss_1v98_cold,ff_1v62_hot,ss_1v62_hot,ss_rc_low_1v62_cold,ff_rc_high_1v98_hot
CROSSING_BENCHES := ota_stability buffer_stability noise droop power wakeup
MISMATCH_SAMPLES := 16
# commit of a record's run, with a mark when the tree differs from it
RUN_COMMIT = { git rev-parse --short HEAD; git diff --quiet HEAD || echo 'with uncommitted changes'; } | paste -sd ' '
TOLERANCE_CORNERS ?= tt,ss,ff
SCAN_RUNS := build/signoff/lifecapmonitor.sim.scan/spec/scan

.PHONY: ci-cpu all rtl model synth flow layout layout-tools layout-plot tools test test-python test-sequencer sequencer sequencer-reset scan tolerance plots datasheet signoff crossings mismatch averaging statistics repeatability-plot clean

all: rtl model synth layout

rtl: build/rtl/lifecap_sequencer.vvp

build/rtl/lifecap_sequencer.vvp: benches/cosim/lifecap_sequencer_cosim.sv rtl/lifecap_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# readout model around the sequencer
model: build/model/lifecap_readout_tb.vvp

build/model/lifecap_readout_tb.vvp: rtl/lifecap_sequencer.sv model/lifecap_readout.sv model/lifecap_readout_tb.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

# gate-level sequencer on sky130_fd_sc_hd at tt (the reset test makes its own from the same script),
# and as a subcircuit of kit cells, its pins in the order of the d_cosim view
SEQUENCER_PINS := clk rst_n wake tm strobe pd $(foreach unit,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,sel$(unit)) \
  reset sample sample_wide hold ref_vref1 ref_vcm valid frame busy

synth: build/synth/lifecap_sequencer.v build/synth/lifecap_sequencer.spice build/synth/lifecap_sequencer_drawn.spice

build/synth/lifecap_sequencer.v: rtl/lifecap_sequencer_synth.tcl rtl/lifecap_sequencer.sv
	mkdir -p build/synth
	SYNTH_OUTPUT=$@ yosys -q -l build/synth/lifecap_sequencer.log -c $<

build/synth/lifecap_sequencer.spice: build/synth/lifecap_sequencer.v lifecap/gate_netlist.py
	$(PYTHON) -m lifecap.gate_netlist $< $@ --pins $(SEQUENCER_PINS)

# the same with every kit cell as extracted from the kit's layout, junctions and cell wiring included
build/synth/lifecap_sequencer_drawn.spice: build/synth/lifecap_sequencer.spice lifecap/kit_cells.py
	$(PYTHON) -m lifecap.kit_cells $< $@ --config $(CONFIG)

# the sequencer through the stock OpenROAD flow, with its figures; FLOW_WORK is its WORK_HOME
FLOW_WORK ?= build/flow

flow:
	$(PYTHON) -m lifecap.flow $(FLOW_WORK)

layout: build/gds/lifecap_array.gds build/gds/lifecap_bias.gds build/gds/lifecap_buffer.gds build/gds/lifecap_ota.gds

# the klayout module comes with the machine's PYTHON_EXE, or from pip on first use
layout-tools:
	@$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || $(LAYOUT_PYTHON) -m pip install --quiet klayout

build/gds/lifecap_array.gds: layout/lifecap_array.py layout/devices.py | layout-tools
	$(LAYOUT_PYTHON) layout/lifecap_array.py $@

build/gds/lifecap_bias.gds: layout/lifecap_bias.py layout/devices.py | layout-tools
	$(LAYOUT_PYTHON) layout/lifecap_bias.py $@

build/gds/lifecap_buffer.gds: layout/lifecap_buffer.py layout/devices.py | layout-tools
	$(LAYOUT_PYTHON) layout/lifecap_buffer.py $@

build/gds/lifecap_ota.gds: layout/lifecap_ota.py layout/devices.py | layout-tools
	$(LAYOUT_PYTHON) layout/lifecap_ota.py $@

# datasheet pictures of the drawn blocks, generated files committed under doc/plots
DRAWN := lifecap_array lifecap_ota lifecap_buffer lifecap_bias
layout-plot: layout
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/plot_layout.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done

# pytest is not part of the machine image, so it is installed on first use
tools:
	@for tool in ngspice iverilog vvp yosys; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

test: tools test-sequencer test-python

test-sequencer: sequencer sequencer-reset

# the sequencer's two command testbenches, run outside signoff; each prints its figure, and a
# failed check fails the target
sequencer: tools
	@mkdir -p build
	$(PYTHON) -m lifecap.sequencer_bench --out build/sequencer > build/sequencer.log; status=$$?; \
	cat build/sequencer.log; [ $$status -eq 0 ] && grep -q '^failures = 0$$' build/sequencer.log

sequencer-reset: tools
	@mkdir -p build
	$(PYTHON) -m lifecap.sequencer_reset --out build/sequencer_reset > build/sequencer_reset.log; status=$$?; \
	cat build/sequencer_reset.log; [ $$status -eq 0 ] && grep -q '^unknown_outputs = 0$$' build/sequencer_reset.log

test-python: tools
	$(PYTHON) -m pytest -q tests

# field scan on transistors, one corner without mismatch; signoff keeps the scan's own print in its log
# and exits non-zero for a missed row, which the recipe passes on
scan: tools all
	signoff sim $(CONFIG) scan --corner $(CORNER) --samples 0; status=$$?; \
	cat $(SCAN_RUNS)/$(CORNER)/command.log; \
	grep -q '^unit_error_pct = ' $(SCAN_RUNS)/$(CORNER)/command.log && exit $$status

# simulator share of the scan at every corner, so the worst is among them: chosen tolerance, half
# of it, analog clock
tolerance: tools all
	$(PYTHON) -m lifecap.tolerance --corner $(TOLERANCE_CORNERS)

# datasheet plots, generated files committed under doc/plots
plots: tools all
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	signoff sim $(CONFIG) scan --corner tt --samples 0; grep -q '^unit_error_pct = ' $(SCAN_RUNS)/tt/command.log
	$(PYTHON) -m lifecap.waveform $(SCAN_RUNS)/tt

# datasheet table and plots from the output folders of a whole signoff run of each configuration
# (make signoff, or .ci/run's), generated files committed under doc/
MONITOR_RUN ?= build/signoff/lifecapmonitor
ARRAY_RUN ?= build/signoff/lifecap_array
RUN_LABEL ?= the signoff run in $(MONITOR_RUN) and $(ARRAY_RUN)
datasheet: tools
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m lifecap.characteristics --run signoff/lifecapmonitor.toml $(MONITOR_RUN) \
	  --run signoff/lifecap_array.toml $(ARRAY_RUN) $(foreach block,ota buffer bias,--run signoff/lifecap_$(block).toml build/signoff/lifecap_$(block)) \
	  --label "$(RUN_LABEL)"
	$(PYTHON) -m lifecap.datasheet_plots $(MONITOR_RUN)

# each block's shortest testbench at the crossings of the ranges, outside CI; a missed row is
# recorded in doc/crossings.rst and fails the target
crossings: all
	@status=0; mkdir -p build/crossings; $(RUN_COMMIT) > build/crossings/commit.txt; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings/monitor.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$bench || status=1; \
	done; \
	signoff sim benches/crossings/array.toml array_charge --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/crossings/array_charge || status=1; \
	$(PYTHON) benches/record_report.py crossings $(CROSSING_BENCHES) array_charge || status=1; \
	exit $$status

# fixed-seed mismatch samples of the field scan at tt, outside CI
mismatch: all
	@status=0; mkdir -p build; $(RUN_COMMIT) > build/mismatch.commit.txt; \
	signoff sim $(CONFIG) scan --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch || status=1; \
	$(PYTHON) benches/record_report.py mismatch --samples $(MISMATCH_SAMPLES) || status=1; \
	exit $$status

# readout model records, outside CI: block figures and noise terms from signoff runs of the stage
# and noise testbenches, then the model
RECORD_CORNERS := tt,ss,ff

averaging: all
	@mkdir -p build/records; $(RUN_COMMIT) > build/records/commit.txt
	signoff sim $(CONFIG) stage --corner $(RECORD_CORNERS) --samples 0 -j 2 --out build/records/stage
	signoff sim $(CONFIG) noise --corner $(RECORD_CORNERS) --samples 0 -j 2 --out build/records/noise
	$(PYTHON) -m lifecap.records averaging
	$(MAKE) repeatability-plot

statistics: all
	@mkdir -p build/records; $(RUN_COMMIT) > build/records/commit.txt
	signoff sim $(CONFIG) stage --corner tt --samples 0 --out build/records/stage
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out build/records/noise
	$(PYTHON) -m lifecap.records statistics

# datasheet plot from the averaging record, a generated file committed under doc/plots
repeatability-plot:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m lifecap.repeatability_plot

# ngspice CPU of every run of the last whole sign-off of each configuration (.ci/run's or make
# signoff's), per testbench and per fault, a generated file under doc/
ci-cpu:
	$(PYTHON) -m lifecap.ci_cpu $(foreach config,lifecapmonitor lifecap_array lifecap_ota lifecap_buffer lifecap_bias,build/signoff/$(config)) \
	  --label "$(RUN_LABEL)" --out doc/ci_cpu.rst

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/lifecap_array.toml
	signoff run signoff/lifecap_bias.toml
	signoff run signoff/lifecap_buffer.toml
	signoff run signoff/lifecap_ota.toml

clean:
	rm -rf build
