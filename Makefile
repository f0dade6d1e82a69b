PYTHON ?= python3
CONFIG := signoff/lifecapmonitor.toml
CORNER ?= tt

.PHONY: all rtl tools test test-python test-sequencer scan plots signoff clean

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

# field scan on transistors, one corner without mismatch
scan: tools rtl
	$(PYTHON) -m lifecap.scan --corner $(CORNER)

# datasheet plots, generated files committed under doc/plots
plots: tools rtl
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m lifecap.waveform --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
