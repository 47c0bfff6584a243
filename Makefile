# Rodlin build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt_027C_1v80

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))

# Blocks drawn by a script in layout/. A drawn leaf's xschem netlist keeps its
# wire estimates (X_wired), and the view that LVS compares drops them, because
# the extraction brings the drawn wiring in their place.
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
DRAWN_LEAVES := $(filter $(LEAVES),$(DRAWN))
NETLISTS := $(patsubst %,build/%.spice,$(LEAVES)) $(patsubst %,build/%_wired.spice,$(DRAWN_LEAVES))

.PHONY: all netlists core layout extracted startup startup-tubs model model-sweeps stress trim-targets ladder crossings pictures plots check clean

all: netlists

netlists: $(NETLISTS)

# xschem leaves to SPICE subcircuits
define xschem_netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build -N $(notdir $@) $<
	@grep -q '^\.subckt $(1) ' $@ || { echo "netlist of $(1) has no subcircuit"; rm -f $@; exit 1; }
endef

$(patsubst %,build/%_wired.spice,$(DRAWN_LEAVES)): build/%_wired.spice: cells/%.sch | build
	$(call xschem_netlist,$*)

$(patsubst %,build/%.spice,$(DRAWN_LEAVES)): build/%.spice: build/%_wired.spice
	grep -v '^[Cc]' $< > $@

$(patsubst %,build/%.spice,$(filter-out $(DRAWN_LEAVES),$(LEAVES))): build/%.spice: cells/%.sch | build
	$(call xschem_netlist,$*)

# the timing cells are drawn from the gates in cells/logic
build/gate.spice build/clockgen_wired.spice: $(wildcard cells/logic/*.sch cells/logic/*.sym)

build:
	mkdir -p build

# core netlists for signoff/core.toml: core_wired as simulated, and core for
# LVS without the wire estimates and tub diodes, which the extraction replaces
# by the drawn wiring and deep n-well
CORE_PARTS := build/ladder_a.spice build/ladder_b.spice build/drivers_a.spice build/drivers_b.spice cells/core.spice

core: build/core.spice build/core_wired.spice

build/core_wired.spice: $(CORE_PARTS)
	cat $^ > $@

build/core.spice: $(CORE_PARTS)
	cat $^ | grep -v '^[Cc]\|^XD[0-9]* .*diode_ps2dn' > $@

# drawn blocks, each by its own Magic script from an empty cell, which writes
# the block's GDS and LEF into build/
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(patsubst %,build/%.gds,$(DRAWN))

build/%.gds build/%.lef: layout/%.tcl | build
	cd build && rm -f $*.mag $*.gds $*.lef && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/$*.tcl > $*_layout.log
	@grep '^$*:' build/$*_layout.log
	@test -s build/$*.lef || { echo "$*.tcl wrote no LEF"; exit 1; }

build/core.gds: cells/ladder_units.txt
build/divider.gds: cells/divider.sch

# the drawn core as the macro benches simulate it: signoff's extraction, with
# no extracted netlist of the project's given, and each tub's sidewall junction;
# the drawn divider likewise, with its resistor bodies' poly fringe
extracted: build/core_extracted.spice build/divider_extracted.spice

build/core_extracted.spice: build/core.gds build/core.spice layout/tub_junctions.py
	signoff extract signoff/core.toml core -D extracted=
	python3 layout/tub_junctions.py build/extracted/core.spice build/core.gds $@

build/divider_extracted.spice: build/divider.gds build/divider.spice layout/poly_fringe.py cells/gen_divider.py
	signoff extract signoff/divider.toml divider -D extracted=
	python3 layout/poly_fringe.py build/extracted/divider.spice $@

# the macro benches simulate every drawn block as extracted
startup model model-sweeps stress trim-targets ladder crossings: layout

startup: netlists extracted
	signoff sim signoff/rodlin.toml startup --corner $(CORNER)

# start-up on the schematic core with the tub diodes split, outside CI: the
# lowest pump node and the tubs' conduction current at the three corners
startup-tubs: netlists core
	signoff sim signoff/rodlin.toml startup_tubs --corner tt_027C_1v80,ss_n20C_1v65,ff_085C_1v95 \
	  --schematic -D wired=_wired

# the real-number model against the transistor start-up at the three corners
model: netlists extracted
	signoff sim signoff/rodlin.toml model --corner tt_027C_1v80,ss_n20C_1v65,ff_085C_1v95

# long model sweeps, outside CI: start-up energy over supply and temperature,
# and 1,000 cycles of regulation at each corner; the design notes keep the results
model-sweeps: netlists extracted
	signoff sim tests/cases/model_sweeps.toml model_sweep

# largest voltage on every MIM and device class in start-up and regulation,
# outside CI; the datasheet lists it against the kit's model ranges
stress: netlists extracted
	signoff sim signoff/rodlin.toml stress --corner tt_027C_1v80,ss_n20C_1v65,ff_085C_1v95

# transistor trims beside the code 16 threshold, outside CI
trim-targets: netlists extracted
	signoff sim signoff/rodlin.toml trim_targets --corner tt_027C_1v80

ladder: netlists extracted
	signoff sim signoff/rodlin.toml ladder --corner tt_027C_1v80,ss_n20C_1v65,ff_085C_1v95

# each block's shortest bench at the crossings of the specification's ranges,
# outside CI; the design notes keep the results
CROSSINGS := ss_n20C_1v95,ss_085C_1v65,ff_085C_1v65,ss_n20C_1v65_rc_high,ff_085C_1v95_rc_low
CROSSING_BENCHES := timing comparator divider_step code_step trimrange ladder regulation startup

crossings: netlists extracted
	status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim tests/cases/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 || status=1; \
	done; exit $$status

# pictures of the drawn blocks for the datasheet, from their GDS
pictures: layout
	python3 doc/layouts.py

# datasheet plots from a sign-off run or the signoff sim folders beside it.
# The distribution's Python is used, because it has python3-matplotlib.
PLOT_PYTHON ?= /usr/bin/python3
PLOTS_FROM ?= build/signoff/rodlin

plots:
	$(PLOT_PYTHON) doc/plots.py $(PLOTS_FROM)

# every configuration in signoff/, each judged on its own
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlists core layout extracted
	python3 tests/bench/test_units.py
	python3 tests/bench/test_window_steps.py
	python3 tests/bench/test_tub_junctions.py
	python3 tests/bench/test_poly_fringe.py
	python3 tests/bench/test_startup_tubs.py
	python3 tests/bench/test_accuracy.py
	python3 tests/bench/test_twin.py
	python3 tests/bench/test_model.py
	python3 tests/bench/test_sar.py
	python3 tests/bench/test_plots.py
	python3 tests/bench/test_stress.py
	bash tests/rtl/run.sh
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
