# ------------------------------------------------------------------
# Makefile
# Netlists, sign-off runs and tests of the AGC channel
# ------------------------------------------------------------------

# the kit is fixed; a PDK variable left in the environment must not win
override PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS    := vga_input vga_stage hpf peak_det error_amp ask_demod bias_gen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# the sign-off configurations, named one by one so that no stray copy is run
CONFIGS  := signoff/agc_channel.toml signoff/vga_input.toml signoff/vga_stage.toml signoff/hpf.toml
DRAWN    := hpf vga_stage vga_input
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)

export PDK PDK_ROOT

RECORDS   := signoff/records/records.toml
CROSSINGS := ff_hot_low,ss_cold_high,ss_bcs,ff_wcs
SHORT     := gain cmfb bias offset quiet powerup detector loop
COMPARE   := build/im3_compare

.PHONY: help netlists gds stimuli signoff test unit logic flow plots crossings ramps ripple pattern_noise a3_sweep im3_compare clean

help:  ## list the targets
	@grep -E '^[a-z0-9_-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 14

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

gds: $(LAYOUTS)  ## GDS of the drawn cells under build/gds

# Magic leaves EXTBlock out of an rppd, so extblock.py adds it from the pSD it writes
build/gds/%.gds: cells/$$*/$$*.tcl cells/extblock.py
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	$(KLAYOUT_PYTHON) cells/extblock.py $@

stimuli: build/stim/channel_stimulus.spice build/stim/burst_stimulus.spice  ## PWL envelopes of the transient benches

build/stim/%_stimulus.spice: benches/stimulus.py
	@mkdir -p build/stim
	$(PYTHON) $< $* > $@

signoff: netlists gds stimuli  ## the main job: every configuration through signoff run
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

unit: logic  ## unit tests of the measurement code, and thr_search's directed cases
	$(PYTHON) -m pytest -q tests

logic:  ## thr_search: directed cases and the reset test in Icarus
	sh logic/run.sh directed
	sh logic/run.sh reset

flow:  ## thr_search through the stock OpenROAD flow on ihp-sg13g2
	$(PYTHON) benches/flow.py

# the datasheet's plots from a sign-off run folder (RUN=...)
RUN ?= build/signoff/agc_channel
plots:  ## the datasheet's plots under doc/plots from the run in RUN
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot_datasheet.py $(RUN) doc/plots

test: unit signoff  ## the unit tests and the whole sign-off run

# records outside CI; their tables land in build/records/*/spec/table.md
crossings: netlists gds stimuli  ## the short benches at the crossings outside the four corners
	signoff sim $(RECORDS) $(SHORT) --corner $(CROSSINGS) --samples 0 -j 4 --out build/records/crossings

ramps: netlists gds stimuli  ## the 2 mVpp channel on 10 us and 100 us supply ramps, tt and ss_hot
	signoff sim $(RECORDS) ramp --corner tt,ss_hot -j 2 --out build/records/ramps

ripple: netlists gds stimuli  ## the 2 mVpp pattern with 10 mVpp supply ripple at 100 kHz and 1 MHz, tt and ss_hot
	signoff sim $(RECORDS) ripple --corner tt,ss_hot --at fripple=100e3,1e6 -j 4 --out build/records/ripple

# every process corner at both ends of the supply and temperature ranges
NOISE_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot_high,ff_hot_low,ss_cold_high,ss_hot_high,ff_cold_low

pattern_noise: netlists gds  ## the 2 mVpp pattern with seeded noise from .noise at codes 100 and 111, every corner
	signoff sim $(RECORDS) pattern_noise --corner $(NOISE_CORNERS) -j 2 --out build/records/pattern_noise

a3_sweep: netlists gds  ## one VGA stage's a3/a1 along the gate-drive law, tt and ff_cold
	signoff sim $(RECORDS) a3_sweep --corner tt,ff_cold -j 2 --out build/records/a3_sweep

# the variant is built in a copy of the project; both runs use the schematics
im3_compare: netlists stimuli  ## im3 bench at tt with and without the cancelling pair
	rm -rf $(COMPARE)
	mkdir -p $(COMPARE)/no_cancel
	rsync -a --exclude build --exclude .git ./ $(COMPARE)/no_cancel/
	cd $(COMPARE)/no_cancel && patch -p1 < benches/variants/no_cancel.patch \
	  && $(MAKE) --no-print-directory netlists stimuli
	signoff sim signoff/agc_channel.toml im3 --corner tt --schematic -j 1 --out $(COMPARE)/product & \
	  product=$$!; \
	  (cd $(COMPARE)/no_cancel && signoff sim signoff/agc_channel.toml im3 --corner tt --schematic -j 1 --out build/run); \
	  wait $$product
	$(PYTHON) benches/im3_compare.py $(COMPARE)/product/spec/im3/tt/command.log \
	  $(COMPARE)/no_cancel/build/run/spec/im3/tt/command.log $(COMPARE)/im3_compare.txt

clean:  ## remove build outputs
	rm -rf build
