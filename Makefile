# Rodlin build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt_027C_1v80

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/%.spice,$(LEAVES))

.PHONY: all netlists startup ladder check clean

all: netlists

netlists: $(NETLISTS)

# xschem leaves to SPICE subcircuits
build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# the timing cells are drawn from the gates in cells/logic
build/gate.spice build/clockgen.spice: $(wildcard cells/logic/*.sch cells/logic/*.sym)

build:
	mkdir -p build

startup: netlists
	signoff sim signoff/rodlin.toml startup --corner $(CORNER)

ladder: netlists
	signoff sim signoff/rodlin.toml ladder --corner tt_027C_1v80,ss_n20C_1v65,ff_085C_1v95

check: netlists
	python3 tests/bench/test_accuracy.py
	bash tests/rtl/run.sh
	signoff run signoff/rodlin.toml

clean:
	rm -rf build
