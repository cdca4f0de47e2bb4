# ocotillo-clock

CONFIG := signoff/ocotillo.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_PARAMS ?= tests/cases/plan_plant.json
LOGIC_BUILD ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build)/logic

.PHONY: all build gds lint test signoff sim flow loop loop-whole osc pump clkdiv bank logic logic-bench reset-test noise noise-plot powerdown crossings plots results clean

all: build test

# check every netlist parses, lint the logic and draw the layouts
build: lint gds
	$(PYTHON) bench/netcheck.py

# draw the detector and the pump into build/gds with KLayout's Python
gds:
	$(PYTHON_EXE) -c "import klayout.db"
	$(PYTHON_EXE) layout/pfd.py
	$(PYTHON_EXE) layout/cp.py

# lint the logic and check its netlist, failing on any warning, a flop reset from outside its own clock's
# synchroniser, or a bank, hold or power-down bit not on a flop
lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL)
	mkdir -p build/lint
	yosys -q -e '.*' -p 'read_slang $(RTL) --top pll_ctrl; hierarchy -check -top pll_ctrl; proc; opt; synth -top pll_ctrl; check -assert; flatten; opt_clean; write_json build/lint/pll_ctrl.json'
	$(PYTHON) flow/netlist_check.py build/lint/pll_ctrl.json

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner: make sim BENCH=osc CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole transistor loop until the step has settled, about 50 minutes of CPU
loop-whole:
	signoff sim bench/loop_whole.toml loop --corner $(CORNER)

osc:
	signoff sim $(CONFIG) osc --corner $(CORNER)

pump:
	signoff sim $(CONFIG) pump --corner $(CORNER)

clkdiv:
	signoff sim $(CONFIG) clkdiv --corner $(CORNER)

bank:
	signoff sim $(CONFIG) bank --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic --corner tt

# every cocotb case against the plant typed in from the plan, then the reset test
logic-bench: reset-test
	$(PYTHON) tb/run.py --params $(LOGIC_PARAMS) --build $(LOGIC_BUILD) --results $(LOGIC_BUILD)/results.json --summary

# the logic through the stock OpenROAD flow on sky130hd, about 13 to 27 minutes on two cores, depending on load
flow:
	$(PYTHON) flow/run.py

# release reset at several points of the ref cycle in Icarus, failing on an unknown or wrong output
reset-test:
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/reset_test.vvp -s reset_test tb/reset_test.sv $(RTL)
	vvp -n $(LOGIC_BUILD)/reset_test.vvp

# noise sources and jitter on the plan's loop values, about 2.5 minutes of CPU a corner
noise:
	signoff sim model/noise_dev.toml noise --corner $(CORNER)

noise-plot:
	$(PYTHON) model/noise_plot.py $(CORNER)

powerdown:
	signoff sim $(CONFIG) powerdown --corner $(CORNER)

# each block's shortest bench at the corner crossings, about 55 minutes of CPU; rewrites doc/crossings.md
crossings:
	$(PYTHON) bench/crossings.py

# plots from the runs left in build/ by signoff
plots:
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/layout_plot.py

# results table and the datasheet's copy from the last whole sign-off run
results:
	$(PYTHON) doc/results.py

clean:
	rm -rf build
