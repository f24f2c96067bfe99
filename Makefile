#-------------------------------------------------------------------------------
# Makefile  build and test of the receive-clock PLL
#-------------------------------------------------------------------------------
SHELL    := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist layout extract lock lock-early lock-long power spur-held steps crossings mismatch-path logic logic-check flow trim-target test behav signoff clean

CORNER   ?= tt
all: netlist

#-------------------------------------------------------------------------------
# leaf netlists
#-------------------------------------------------------------------------------
netlist: $(NETLISTS)

# one .subckt a leaf, in its symbol's pin order
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* is missing or has no .subckt"; exit 1; }

#-------------------------------------------------------------------------------
# drawn oscillator
#-------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco.gds

build/layout/vco.gds: layout/vco.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vco.tcl \
	  < /dev/null > vco.log 2>&1
	@test -s $@ || { echo "layout: vco.gds was not written"; exit 1; }

# Magic's extraction through signoff, then its parallel fingers merged (three
# times fewer transistors to simulate, the same circuit)
extract: build/extracted/vco_merged.spice

build/extracted/vco_merged.spice: build/layout/vco.gds $(NETLISTS) spice/vco.spice layout/merge_fingers.py
	signoff extract signoff/vco.toml vco -D merged=
	python3 layout/merge_fingers.py build/extracted/vco.spice $@

#-------------------------------------------------------------------------------
# runs
#-------------------------------------------------------------------------------
# signoff's lock bench at tt: the settling run, then the transistor run
lock: netlist extract
	signoff sim signoff/pll.toml lock --corner tt

# the spur held at +-1 ns of phase error, N = 32, at one corner
spur-held: netlist extract
	signoff sim sweeps/spur_held.toml spur_held --corner $(CORNER)

# each block's supply power in the locked loop, N = 32, at one corner (outside CI)
power: netlist extract
	signoff sim sweeps/power.toml power_blocks --corner $(CORNER)

# the settling run with FB leading REF_D through acquisition, at one corner (review W5)
lock-early: netlist extract
	signoff sim sweeps/lock_early.toml lock_early --corner $(CORNER)

# the whole transistor loop from its precharged start at tt (hours)
lock-long: netlist extract
	signoff sim sweeps/lock_long.toml lock_long --corner tt

# model against transistors after REF steps, at one corner
steps: netlist extract
	signoff sim signoff/pll.toml steps --corner $(CORNER)

# each block's bench at the ranges' crossings (outside CI)
CROSSINGS := ss_cold_lowv,ff_hot_lowv,ss_hot_rclow,ff_cold_rchigh
crossings: netlist extract
	signoff sim sweeps/crossings.toml bias osc noc div cp sc_charge pbuf model --corner $(CROSSINGS)

# one phase path's delay and duty by device, 1 sigma of threshold each (outside CI)
mismatch-path: netlist
	signoff sim sweeps/mismatch.toml mismatch_path --corner $(CORNER)

logic:
	bash tb/run_logic.sh

# the logic through ORFS, then its timing, DRC and LVS (flow/run.sh, about 12 minutes)
flow:
	signoff sim signoff/pll.toml flow

# the trim's count target, from the tt measurements through the model (committed)
trim-target:
	python3 model/trim_target.py

# fails unless the logic's bench ends with no failure
logic-check:
	bash tb/run_logic.sh | tee build/logic.log
	grep -qx 'failures = 0' build/logic.log

behav:
	bash tests/behav_loop.sh

signoff: netlist extract
	signoff run signoff/vco.toml
	signoff run signoff/core.toml
	signoff run signoff/pll.toml

test: netlist extract
	bash tests/all.sh

clean:
	rm -rf build
