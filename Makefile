# Multiphase receive-clock PLL: build and test.
#   make netlist   xschem leaves -> build/xschem/NAME.spice
#   make lock      the transistor loop at tt, N = 32 (signoff's lock bench at one corner)
#   make test      what CI runs: behavioural loop, own benches and signoff run, side by side
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist lock test behav own signoff schematics schematics-check clean
all: netlist

netlist: $(NETLISTS)

# One leaf a netlist, as a .subckt in its symbol's pin order.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* is missing or has no .subckt"; exit 1; }

# The leaf schematics are written by their placement scripts (xschem/gen/README.md).
schematics:
	sh xschem/gen/all.sh

# Fails if a committed schematic no longer equals what its script writes.
schematics-check: schematics
	git diff --exit-code -- xschem/*.sch xschem/*.sym

lock: netlist
	signoff sim signoff/pll.toml lock --corner tt

behav:
	bash tests/behav_loop.sh

own: netlist
	bash tests/own_benches.sh

signoff: netlist
	signoff run signoff/pll.toml

test: schematics-check netlist
	bash tests/all.sh

clean:
	rm -rf build
