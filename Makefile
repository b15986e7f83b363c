# Transmit clock PLL
PYTHON ?= python3
CORNER ?= tt
SUPPLY_RIPPLE ?= 5mVpp@100MHz
LEAVES := pfd pump_bias cp_int cp_prop lpf ring div_tspc div_count outbuf
KIT_CELLS := INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/kit.spice
CONFIG := signoff/txpll.toml
export CORNER

include mk/logic.mk mk/model.mk mk/budget.mk

.PHONY: all netlist compare-leaves pictures test loop loop-bench pump-bench frontend-bench vco-bench buffer-bench div-bench pfd-bench lpf-bench plots signoff clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: analog/leaves/%.sch scripts/netlist.py analog/xschemrc $(wildcard analog/symbols/*.sym analog/cells/*.sym analog/cells/*.sch)
	$(PYTHON) scripts/netlist.py $< $@

# Python packages, once a machine
build/python-packages: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# kit cells for runs outside the sign-off, which brings its own
build/netlist/kit.spice: scripts/kitcells.py
	$(PYTHON) scripts/kitcells.py $@ $(KIT_CELLS)

test: netlist build/python-packages
	$(PYTHON) -m pytest -q tests

# whole loop on transistors from presets to settling, outside CI
loop: netlist build/python-packages
	$(PYTHON) benches/loop_full.py

# the two-run loop bench of the sign-off, one corner
loop-bench: netlist
	$(PYTHON) benches/loop.py

pump-bench: netlist
	$(PYTHON) benches/pump.py
	$(PYTHON) benches/pump_mc.py

frontend-bench: netlist
	$(PYTHON) benches/frontend.py

vco-bench: netlist
	$(PYTHON) benches/ring.py --every-band --ripple $(SUPPLY_RIPPLE)

buffer-bench: netlist
	$(PYTHON) benches/buffer.py

div-bench: netlist
	$(PYTHON) benches/div.py

pfd-bench: netlist
	$(PYTHON) benches/pfd.py

lpf-bench: netlist
	$(PYTHON) benches/lpf.py

# each built leaf against the same leaf built elsewhere (REFERENCE=folder of .spice), by netgen
compare-leaves: netlist
	test -n "$(REFERENCE)" || { echo "set REFERENCE to a folder of leaf netlists"; exit 1; }
	for leaf in $(LEAVES); do $(PYTHON) scripts/compare_leaf.py $(REFERENCE)/$$leaf.spice build/netlist/$$leaf.spice \
		--report build/compare/$$leaf.txt || status=1; done; exit $${status:-0}

# schematic pictures beside the block documents: xschem's SVG cut to the drawing, as PNG by rsvg-convert (librsvg2-bin), cropped
CELLS := $(notdir $(basename $(wildcard analog/cells/*.sch)))
PICTURES := $(LEAVES:%=doc/schematics/%.png) $(CELLS:%=doc/schematics/%.png)
PICTURE = mkdir -p build/pictures/home/.xschem doc/schematics && \
	PICTURE=$(CURDIR)/build/pictures/$*.svg HOME=$(CURDIR)/build/pictures/home xschem -q -x --rcfile analog/xschemrc \
		--tcl "set undo_type memory; set dark_colorscheme 0" --command "source $(CURDIR)/scripts/picture.tcl" $< && \
	test -s build/pictures/$*.svg && rsvg-convert -b white build/pictures/$*.svg -o build/pictures/$*.png && \
	$(PYTHON) scripts/crop_picture.py build/pictures/$*.png $@
pictures: $(PICTURES)

doc/schematics/%.png: analog/leaves/%.sch scripts/picture.tcl scripts/crop_picture.py analog/xschemrc $(wildcard analog/symbols/*.sym analog/cells/*.sym)
	$(PICTURE)

doc/schematics/%.png: analog/cells/%.sch scripts/picture.tcl scripts/crop_picture.py analog/xschemrc $(wildcard analog/symbols/*.sym analog/cells/*.sym)
	$(PICTURE)

signoff: netlist
	signoff run $(CONFIG) -j $(shell nproc)

clean:
	rm -rf build

