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

.PHONY: help schematics netlists stimuli signoff test unit im3_compare clean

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

# The variant is built in a copy of the project, and both im3 runs go in
# parallel, one ngspice each.
COMPARE := build/im3_compare

im3_compare: netlists stimuli  ## im3 bench at tt with and without the cancelling pair
	rm -rf $(COMPARE)
	mkdir -p $(COMPARE)/no_cancel
	rsync -a --exclude build --exclude .git ./ $(COMPARE)/no_cancel/
	cd $(COMPARE)/no_cancel && patch -p1 < benches/variants/no_cancel.patch \
	  && $(MAKE) --no-print-directory schematics netlists stimuli
	signoff sim signoff/agc_channel.toml im3 --corner tt -j 1 --out $(COMPARE)/product & \
	  product=$$!; \
	  (cd $(COMPARE)/no_cancel && signoff sim signoff/agc_channel.toml im3 --corner tt -j 1 --out build/run); \
	  wait $$product
	$(PYTHON) benches/im3_compare.py $(COMPARE)/product/spec/im3/tt/post.log \
	  $(COMPARE)/no_cancel/build/run/spec/im3/tt/post.log $(COMPARE)/im3_compare.txt

clean:  ## remove build outputs
	rm -rf build
