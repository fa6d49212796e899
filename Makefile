# ------------------------------------------------------------------
# Makefile
# Netlists, sign-off runs and tests of the AGC channel
# ------------------------------------------------------------------

# the kit is fixed; a PDK variable left in the environment must not win
override PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    := vga_input vga_stage hpf peak_det error_amp ask_demod bias_gen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

export PDK PDK_ROOT

.PHONY: help schematics netlists stimuli signoff test unit clean

help:  ## list the targets
	@grep -E '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 14

schematics:  ## rewrite the xschem schematics and symbols from the device lists
	$(PYTHON) cells/schematic.py

netlists: $(NETLISTS)  ## xschem netlists of the leaf cells under build/xschem

# xschem needs a .xschem folder in HOME, and starts one run at a time here
.SECONDEXPANSION:
build/xschem/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "unresolved symbols in $@"; rm -f $@; exit 1; }

stimuli: build/stim/channel_stimulus.spice build/stim/burst_stimulus.spice  ## PWL envelopes of the transient benches

build/stim/%_stimulus.spice: benches/stimulus.py
	@mkdir -p build/stim
	$(PYTHON) $< $* > $@

signoff: netlists stimuli  ## the main job: every configuration through signoff run
	@for c in $(CONFIGS); do signoff run $$c || exit $$?; done

unit:  ## unit tests of the measurement module
	$(PYTHON) -m pytest -q tests

test: unit signoff  ## the unit tests and the whole sign-off run

clean:  ## remove build outputs
	rm -rf build
