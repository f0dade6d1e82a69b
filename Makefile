PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/lifecapmonitor.toml
CORNER ?= tt

.PHONY: all rtl layout layout-tools layout-plot tools test test-python test-sequencer scan plots signoff clean

all: rtl layout

rtl: build/rtl/lifecap_sequencer.vvp build/rtl/lifecap_sequencer_tb.vvp

build/rtl/lifecap_sequencer.vvp: benches/cosim/lifecap_sequencer_cosim.sv rtl/lifecap_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/lifecap_sequencer_tb.vvp: rtl/lifecap_sequencer.sv tests/sequencer/lifecap_sequencer_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

layout: build/gds/lifecap_array.gds

# the klayout module comes with the machine's PYTHON_EXE, or from pip on first use
layout-tools:
	@$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || $(LAYOUT_PYTHON) -m pip install --quiet klayout

build/gds/lifecap_array.gds: layout/lifecap_array.py | layout-tools
	$(LAYOUT_PYTHON) layout/lifecap_array.py $@

# datasheet picture of the drawn array, a generated file committed under doc/plots
layout-plot: build/gds/lifecap_array.gds
	$(LAYOUT_PYTHON) layout/plot_layout.py $< doc/plots/lifecap_array_layout.png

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
