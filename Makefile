# ocotillo-clock

CONFIG := signoff/ocotillo.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build test signoff sim loop loop-whole osc pump clkdiv bank crossings plots results clean

all: build test

# check every netlist parses
build:
	$(PYTHON) bench/netcheck.py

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

# each block's shortest bench at the corner crossings, about 55 minutes of CPU; rewrites doc/crossings.md
crossings:
	$(PYTHON) bench/crossings.py

# plots from the runs left in build/ by signoff
plots:
	$(PYTHON) doc/plots.py

# datasheet table from the last whole sign-off run
results:
	$(PYTHON) doc/results.py

clean:
	rm -rf build
