PYTHON ?= python3
CONFIG := signoff/lifecapmonitor.toml
CORNER ?= tt
TOLERANCE_CORNER ?= tt
SCAN_RUNS := build/signoff/lifecapmonitor.sim.scan/spec/scan

.PHONY: all rtl tools test test-python test-sequencer scan tolerance plots signoff clean

all: rtl

rtl: build/rtl/lifecap_sequencer.vvp build/rtl/lifecap_sequencer_tb.vvp

build/rtl/lifecap_sequencer.vvp: benches/cosim/lifecap_sequencer_cosim.sv rtl/lifecap_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/lifecap_sequencer_tb.vvp: rtl/lifecap_sequencer.sv tests/sequencer/lifecap_sequencer_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# pytest is not part of the machine image, so it is installed on first use
tools:
	@for tool in ngspice iverilog vvp; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

test: tools test-sequencer test-python

test-sequencer: build/rtl/lifecap_sequencer_tb.vvp
	vvp -n $<

test-python: tools
	$(PYTHON) -m pytest -q tests

# field scan on transistors, one corner without mismatch; signoff keeps the scan's own print in its log
# and exits non-zero for a missed row, which the recipe passes on
scan: tools rtl
	signoff sim $(CONFIG) scan --corner $(CORNER) --samples 0; status=$$?; \
	cat $(SCAN_RUNS)/$(CORNER)/command.log; \
	grep -q '^unit_error_pct = ' $(SCAN_RUNS)/$(CORNER)/command.log && exit $$status

# simulator share of the scan at the worst corner: chosen tolerance, half of it, analog clock
tolerance: tools rtl
	$(PYTHON) -m lifecap.tolerance --corner $(TOLERANCE_CORNER)

# datasheet plots, generated files committed under doc/plots
plots: tools rtl
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	signoff sim $(CONFIG) scan --corner tt --samples 0; grep -q '^unit_error_pct = ' $(SCAN_RUNS)/tt/command.log
	$(PYTHON) -m lifecap.waveform $(SCAN_RUNS)/tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
