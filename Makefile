# Shared-OTA MDAC stage

SHELL := /bin/bash
CELLS := bootstrap_switch comparator ladder mdac_array mdac_control ota core bias clock_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/mdac.toml
CORNER ?= typical
TEMP ?=
BENCH ?=

.PHONY: all netlists symbols sim ramp noise duty-cycle convert settle loop thresholds test signoff ci \
	layout lvs drc-core model-check logic crossings clean build/netlist/core_lvs.spice

all: netlists

netlists: $(NETLISTS) build/netlist/core_lvs.spice

# xschem needs a folder of its own under HOME, and exits 0 even when it writes nothing. The project's own
# symbols (core places ota and mdac_array, the ota two bootstrap_switch cells) are found through
# XSCHEM_USER_LIBRARY_PATH.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist "$(HOME)/.xschem"
	cd build && XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath build/netlist) $(abspath $<) > netlist_$*.log 2>&1
	@test -s $@ || { cat build/netlist_$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q "IS MISSING" $@ || { grep "IS MISSING" $@; echo "a symbol of $* was not found"; rm $@; exit 1; }
	@# keep the cell's own subcircuit: its children are listed cells of their own
	@awk -v cell=$* '/^\.subckt /{skip = ($$2 != cell)} !skip {print} /^\.ends/{skip = 0}' $@ > $@.own && mv $@.own $@

build/netlist/core.spice: xschem/ota.sym xschem/mdac_array.sym

build/netlist/ota.spice: xschem/bootstrap_switch.sch xschem/bootstrap_switch.sym

# symbols are made by xschem from each schematic's pins
symbols:
	@mkdir -p build "$(HOME)/.xschem"
	for cell in $(CELLS); do \
		(cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
			--command 'xschem make_symbol; exit' $$cell.sch) || exit 1; \
	done
	rm -rf xschem/simulations

sim: netlists
	@test -n "$(BENCH)" || { echo "give BENCH=name, one of the benches in $(CONFIG)"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

ramp convert settle loop thresholds: netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

# convert with the clock's high half 0.1 ns long, which is 0.1 ns of skew between the channels
duty-cycle: netlists
	signoff sim $(CONFIG) convert --corner typical --at duty_error=0.1n

noise: netlists
	signoff sim $(CONFIG) noise --corner $(CORNER) --at temp=$(if $(TEMP),$(TEMP),85)

test:
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

ci: netlists layout test
	signoff run $(CONFIG); status=$$?; \
	signoff run $(CORE_CONFIG); core_status=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	test $$status -eq 0 && test $$core_status -eq 0

# each cell's own bench where process, supply, temperature and passives pull apart, outside CI
crossings: netlists
	signoff run signoff/crossings.toml $(if $(JOBS),-j $(JOBS)); status=$$?; \
	{ echo "<!-- Written by make crossings from the table of signoff run signoff/crossings.toml. -->"; echo; \
	  cat build/signoff/crossings/spec/table.md; } > doc/crossings.md; \
	exit $$status


# The core is drawn by one Magic script, which exits 0 even when it stops on an error, so the old GDS
# is removed first. Magic leaves EXTBlock out of the rppd resistors it writes, so
# extblock.py adds it to the GDS. make lvs compares the whole core (ota with its two reset switches,
# and mdac_array) with the netlists of their schematics.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CONFIG := signoff/core.toml

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

build/netlist/core_lvs.spice: build/netlist/core.spice build/netlist/mdac_array.spice build/netlist/ota.spice \
		build/netlist/bootstrap_switch.spice layout/lvs_netlist.py
	python3 layout/lvs_netlist.py $@ $(filter %.spice,$^)


lvs: layout build/netlist/core_lvs.spice
	signoff extract $(CORE_CONFIG) core
	signoff run $(CORE_CONFIG) --only drc,lvs

drc-core: layout
	signoff run $(CORE_CONFIG) --only drc

doc/core_layout.png: build/layout/core.gds doc/core_layout.py
	$(PYTHON_EXE) doc/core_layout.py $< $@

model-check:
	@echo "make model-check: the real-number model and its check are not built yet (listed in signoff/pending)"; exit 1

logic:
	@echo "make logic: the encoder, the aligner and their flow are not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
