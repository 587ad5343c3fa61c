# Shared-OTA MDAC stage

SHELL := /bin/bash
CELLS := bootstrap_switch comparator ladder mdac ota bias clock_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/mdac.toml
CORNER ?= typical
TEMP ?=
BENCH ?=

.PHONY: all netlists symbols sim ramp noise duty-cycle convert settle loop thresholds test signoff ci \
	layout lvs model-check logic clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a folder of its own under HOME, and exits 0 even when it writes nothing. It finds the project's
# own symbols (the ota holds two bootstrap_switch cells) through XSCHEM_USER_LIBRARY_PATH.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist "$(HOME)/.xschem"
	cd build && XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath build/netlist) $(abspath $<) > netlist_$*.log 2>&1
	@test -s $@ || { cat build/netlist_$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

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

ci: netlists test
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	exit $$status

layout lvs:
	@echo "make $@: the core's Magic layout is not drawn yet (listed in signoff/pending)"; exit 1

model-check:
	@echo "make model-check: the real-number model and its check are not built yet (listed in signoff/pending)"; exit 1

logic:
	@echo "make logic: the encoder, the aligner and their flow are not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
