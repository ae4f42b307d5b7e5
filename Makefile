# nowel-tally

PYTHON ?= python3
MODE ?= fast
VIN ?= 0.0
CORNER ?= tt
BENCH ?= settle
RTL := rtl/nowel_tally_cosim.sv rtl/nowel_tally_logic.sv rtl/sequencer.sv rtl/dwa.sv rtl/decimator.sv
COSIM := build/cosim/nowel_tally_cosim.so
SHIM := /usr/local/share/ngspice/scripts/src

.PHONY: all cosim lint convert bench offset test signoff dac_hold clean

all: cosim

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

convert: $(COSIM)
	$(PYTHON) benches/convert.py --figures code --mode $(MODE) --inputs $(VIN) --corner $(CORNER)

bench: $(COSIM)
	signoff sim signoff/nowel_tally.toml $(BENCH) --corner $(CORNER)

# The 20-sample offset row is left out of CI for its run time.
offset: $(COSIM)
	signoff sim signoff/nowel_tally.toml offset --samples 20

dac_hold: $(COSIM)
	$(PYTHON) benches/convert.py --hold 3 --corner ff_cold
	$(PYTHON) benches/convert.py --hold 3 --corner ss_high_vdda

test: $(COSIM)
	$(PYTHON) -m pytest -v tests

signoff: $(COSIM)
	signoff run signoff/nowel_tally.toml

clean:
	rm -rf build
