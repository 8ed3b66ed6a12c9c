# DRAM PHY clock PLL

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
UPPER := $(wildcard spice/*.spice)

.PHONY: all netlist test check lock-plot clean

all: netlist

netlist: build/cells.spice build/leaf_cells.spice

# Netlist each leaf schematic as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1)

# Collect leaf cells and upper levels for block benches
build/cells.spice: $(NETLISTS) $(UPPER)
	@mkdir -p build
	cat $(NETLISTS) $(UPPER) >$@

# Leaf cells alone, for benches that include the upper levels themselves
build/leaf_cells.spice: $(NETLISTS)
	@mkdir -p build
	cat $(NETLISTS) >$@

test: netlist
	$(PYTHON) -m pytest -q tests

# Own tests, then the whole sign-off
check: test
	signoff run signoff/pll.toml

lock-plot: netlist
	$(PYTHON) benches/pll_bench.py loop --corner $(CORNER) --plot doc/plots/lock_$(CORNER).png

clean:
	rm -rf build
