# Transmit clock PLL
PYTHON ?= python3
CORNER ?= tt
LEAVES := pfd pump_bias cp_int cp_prop lpf ring div_tspc div_count outbuf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/txpll.toml

.PHONY: all netlist test loop pump-bench vco-bench buffer-bench signoff clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: analog/leaves/%.sch scripts/netlist.py analog/xschemrc $(wildcard analog/symbols/*.sym)
	$(PYTHON) scripts/netlist.py $< $@

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG) -j 8

clean:
	rm -rf build
