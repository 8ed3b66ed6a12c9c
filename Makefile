# DRAM PHY clock PLL

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
UPPER := $(wildcard spice/*.spice)

.PHONY: all netlist test check lock-plot phase-noise-plot loop-transistors loop-crossing crossings bands quad spur supply clean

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
	$(PYTHON) benches/loop_bench.py --corner $(CORNER) --plot doc/plots/lock_$(CORNER).png

# Model bench at ss with the phase noise of each source
phase-noise-plot: netlist
	$(PYTHON) benches/model_bench.py --corner ss --plot doc/plots/phase_noise_ss.png

# Whole loop on transistors from the presets, 2.5 us, one corner
loop-transistors: netlist
	$(PYTHON) benches/transistor_bench.py --corner $(CORNER) --out build/runs/transistors-$(CORNER) \
		--plot build/runs/transistors-$(CORNER)/lock.png

# Loop bench at one of the crossings, which sign-off does not run (CORNER=ss_cold, for example)
loop-crossing: netlist
	@$(PYTHON) -c "import sys; sys.path.insert(0, 'benches'); import run_deck; \
		sys.exit(0 if '$(CORNER)' in [row['name'] for row in run_deck.CROSSINGS] else \
		'CORNER=$(CORNER) is not a crossing: ' + ', '.join(row['name'] for row in run_deck.CROSSINGS))"
	$(PYTHON) benches/loop_bench.py --corner $(CORNER) --out build/runs/loop-$(CORNER)

# Band coverage, overlap and Kvco at one corner or crossing (CORNER=ss_cold, for example)
bands: netlist
	$(PYTHON) benches/bands_bench.py --corner $(CORNER) --out build/runs/bands-$(CORNER)

# Quadrature spacing at 800 MHz at one corner or crossing, nominal devices (sign-off runs the mismatch samples)
quad: netlist
	$(PYTHON) benches/quad_bench.py --corner $(CORNER) --out build/runs/quad-$(CORNER)

# Reference spur at N = 12 and 16 at one corner or crossing (CORNER=ss_cold, for example)
spur: netlist
	$(PYTHON) benches/spur_bench.py --corner $(CORNER) --out build/runs/spur-$(CORNER)

# Supply sensitivity after trim at one corner or crossing, with the trim one code off at room temperature
# or found at the far end of the temperature range elsewhere, and at the hot end from a cold corner
supply: netlist
	$(PYTHON) benches/supply_bench.py --corner $(CORNER) --out build/runs/supply-$(CORNER)

# Block benches at every crossing, one run folder each (CROSSING_BENCHES="vco_bands bias_static", for example)
CROSSING_BENCHES ?= vco_bands
crossings: netlist
	@mkdir -p build/runs
	@failed=""; \
	for corner in $$($(PYTHON) -c "import sys; sys.path.insert(0, 'benches'); import run_deck; \
			print(' '.join(row['name'] for row in run_deck.CROSSINGS))"); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "$$bench at $$corner"; \
			$(PYTHON) benches/run_deck.py benches/blocks/$$bench.sp --corner $$corner \
				>build/runs/$$bench-$$corner.log 2>&1 || failed="$$failed $$bench-$$corner"; \
		done; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

clean:
	rm -rf build

# Control logic on the standard cells, with no latch and no foreign cell
SYNTH_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SYNTH_DONT_USE := -dont_use 'sky130_fd_sc_hd__lpflow_*'

.PHONY: synth
synth: rtl/pll_ctrl.sv benches/synth_check.py
	@mkdir -p build/synth
	rm -f build/synth/stat.json build/synth/pll_ctrl.v
	yosys -q -l build/synth/yosys.log -p "read_slang rtl/pll_ctrl.sv --top pll_ctrl; \
		synth -top pll_ctrl -flatten; \
		dfflibmap $(SYNTH_DONT_USE) -liberty $(SYNTH_LIB); \
		abc $(SYNTH_DONT_USE) -liberty $(SYNTH_LIB); \
		opt_clean -purge; \
		write_verilog -noattr build/synth/pll_ctrl.v; \
		tee -q -o build/synth/stat.json stat -json -liberty $(SYNTH_LIB)"
	$(PYTHON) benches/synth_check.py build/synth/stat.json $(SYNTH_LIB)
