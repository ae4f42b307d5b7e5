# nowel-tally

PYTHON ?= python3
MODE ?= fast
VIN ?= 0.0
CORNER ?= tt
BENCH ?= settle
JOBS ?= 4
RTL := rtl/nowel_tally_cosim.sv rtl/nowel_tally_logic.sv rtl/sequencer.sv rtl/dwa.sv rtl/decimator.sv
COSIM := build/cosim/nowel_tally_cosim.so
SHIM := /usr/local/share/ngspice/scripts/src
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := ota cmfb int1_switches int1_caps int1

.PHONY: all setup cosim lint convert model input_range logic cases flow datasheet crossings bench offset mc sweep dac_hold cosim_loss layout plot test signoff clean

all: cosim

# Python packages that the benches and tests import
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# vlnggen reads vectors wider than 32 bits with int shifts, so it is given a
# copy of its shim that shifts 64-bit values.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim/shim
	cp -r $(SHIM)/ngspice $(SHIM)/verilator_main.cpp build/cosim/shim/
	sed 's/(1 << /(1ULL << /g' $(SHIM)/verilator_shim.cpp > build/cosim/shim/verilator_shim.cpp
	echo "set sourcepath = ( $(CURDIR)/build/cosim/shim \$$sourcepath )" > build/cosim/.spiceinit
	cd build/cosim && ngspice vlnggen -- --top-module nowel_tally_cosim $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so && mv build/cosim/.so $@

cosim: $(COSIM)

lint:
	verilator --lint-only -Wall --top-module nowel_tally_cosim $(RTL)

convert: setup $(COSIM)
	$(PYTHON) benches/convert.py --figures code --mode $(MODE) --inputs $(VIN) --corner $(CORNER)

# model parameters from block runs at one corner, then SNDR with and without DWA
model: setup
	$(PYTHON) benches/model.py --mode $(MODE) --corner $(CORNER)

# input range and SNDR against level from a model run's parameters, in build/input_range
PARAMETERS ?= build/signoff/nowel_tally/spec/model/ss_hot/parameters.json
input_range: setup
	$(PYTHON) scripts/input_range.py $(PARAMETERS)

# self-checking logic testbench and reset test in Icarus
logic: setup
	$(PYTHON) benches/logic.py

# the logic testbench's code sequences, written by the model
cases: setup
	$(PYTHON) tests/cases/make_logic_cases.py

# the logic through the stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

# the block benches at the crossed corners of doc/crossings.rst
crossings: setup
	$(PYTHON) scripts/crossings.py

bench: setup $(COSIM)
	signoff sim signoff/nowel_tally.toml $(BENCH) --corner $(CORNER)

# first-integrator offset, the 20 samples of the sign-off row
offset: setup
	signoff sim signoff/nowel_tally.toml offset --samples 20

# 20 whole-converter samples at 0 V, recorded in doc/recorded_runs.rst
mc: setup $(COSIM)
	$(PYTHON) scripts/record.py mc --samples 20 --jobs $(JOBS)

# 11 inputs from -0.95 to +0.95 V at tt and ss_cold, recorded in doc/recorded_runs.rst
sweep: setup $(COSIM)
	$(PYTHON) scripts/record.py sweep --corners tt,ss_cold --jobs $(JOBS)

dac_hold: setup $(COSIM)
	$(PYTHON) benches/convert.py --hold 3 --corner ff_cold
	$(PYTHON) benches/convert.py --hold 3 --corner ss_high_vdda

# the d_cosim event loss, kept as a small deck
cosim_loss:
	$(PYTHON) benches/cosim_loss/run.py

# drawn cells under build/gds, never committed
layout: $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))
build/gds/int1.gds: layout/int1.tcl $(addprefix build/gds/,$(addsuffix .gds,ota cmfb int1_switches int1_caps))
build/gds/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/gds build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	test -f $@

# the committed plot of int1, made from the drawn cell
plot: build/gds/int1.gds
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/int1.gds doc/int1.png

# the datasheet and its plots from the last sign-off and the recorded runs
SIGNOFF_DIR ?= build/signoff
datasheet: setup
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_DIR)

test: setup $(COSIM)
	$(PYTHON) -m pytest -v tests

signoff: setup $(COSIM) layout
	signoff run signoff/nowel_tally.toml

clean:
	rm -rf build
