# -----------------------------------------------------------------------------
# Makefile    Build, benches and sign-off of the Tahsel macro
# -----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   ?= signoff/tahsel.toml
CORNER   ?= tt
JOBS     ?= 8
CONTENTS  = tests/cases/mixed_pattern.hex

GROUPS    = 0 1 2 3
GENERATED = $(foreach g,$(GROUPS),netlist/array_slice_g$(g).spice netlist/group_slice_g$(g).spice netlist/word_load_g$(g).spice)
STIMULUS  = benches/read_stimulus.spice benches/column_stimulus.spice benches/hold_stimulus.spice
DECKS     = $(foreach g,1 2 3,benches/column_g$(g).sp benches/column_stimulus_g$(g).spice)
SEQUENCER = build/rtl/tahsel_sequencer.vvp
LAYOUT    = $(foreach g,$(GROUPS),build/gds/group_slice_g$(g).gds)
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

# Magic stops with a segmentation fault when HOME is unset, so a bare
# environment gets a scratch one under build/.
HOME ?= $(CURDIR)/build/home
export HOME

.PHONY: all deps read test column sa-offset powerdown signoff clean layout layout-png

all: $(GENERATED) $(STIMULUS) $(DECKS) $(SEQUENCER) layout

# ---------------------------------------------------------------- set-up
deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

# ---------------------------------------------------------------- sources
$(GENERATED) &: $(CONTENTS) tahsel/array.py tahsel/contents.py
	$(PYTHON) -m tahsel.array $(CONTENTS) netlist

benches/%_stimulus.spice: tahsel/stimulus.py
	$(PYTHON) -m tahsel.stimulus $* $@

$(DECKS) &: benches/column.sp $(CONTENTS) tahsel/column_decks.py tahsel/stimulus.py
	$(PYTHON) -m tahsel.column_decks $(CONTENTS) benches

$(SEQUENCER): rtl/tahsel_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- layout
layout: $(LAYOUT)

# One script draws every group strip. Magic carries on after a script error,
# so the GDS is removed first and must exist afterwards.
build/gds/group_slice_g%.gds: layout/group_slice.tcl $(CONTENTS)
	mkdir -p $(dir $@)
	rm -f $@
	GROUP=$* CONTENTS=$(CONTENTS) magic -dnull -noconsole -rcfile $(MAGICRC) layout/group_slice.tcl < /dev/null > build/gds/group_slice_g$*.log 2>&1
	test -f $@

layout-png: doc/group_strips_layout.png

doc/group_strips_layout.png: $(foreach g,$(GROUPS),build/gds/group_slice_g$(g).gds) doc/plot_layout.py
	$(KLAYOUT_PYTHON) doc/plot_layout.py $@ $(foreach g,$(GROUPS),build/gds/group_slice_g$(g).gds)

# ---------------------------------------------------------------- main job and tests
read: deps all
	$(SIGNOFF) sim -j 1 $(CONFIG) read --corner $(CORNER)

test: deps all
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- single benches
# Every row of the bench runs at slow, so this covers the 1.4 V samples too.
column: deps all
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) column --corner slow --samples 100

sa-offset: deps all
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) sa_offset --corner tt --samples 100

powerdown: deps all
	$(SIGNOFF) sim -j 1 $(CONFIG) powerdown --corner fast

signoff: deps all
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

# ---------------------------------------------------------------- crossings, outside CI
# Each bench runs once, without samples, at every corner of the crossings
# configuration, and the column bench at slow with 45% and 55% duty. A run
# that fails keeps its log and exit status, so the table records it.
.PHONY: crossings crossing-runs

CROSSINGS        = crossings/tahsel_crossings.toml
CROSSING_CORNERS = tt ss_hot_low ff_hot_low ss_cold_high ff_cold_high sf_cold_low fs_cold_low sf_hot_high fs_hot_high ss_rc_low ff_rc_high
CROSSING_JOBS   ?= 3
CROSSING_LOGS    = $(foreach bench,sa_offset column powerdown sequencer_hold,$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))
CROSSING_LOGS   += build/crossings/column.slow_duty45.log build/crossings/column.slow_duty55.log
CROSSING_LOGS   += build/crossings/read.slow_duty45.log build/crossings/read.slow_duty55.log

crossings: deps all
	rm -rf build/crossings
	mkdir -p build/crossings
	$(MAKE) -j $(CROSSING_JOBS) crossing-runs
	$(PYTHON) -m tahsel.crossings build/crossings > build/crossings/table.rst
	cat build/crossings/table.rst

crossing-runs: $(CROSSING_LOGS)

build/crossings/column.slow_duty%.log:
	$(SIGNOFF) sim -j 1 $(CONFIG) column --corner slow --at duty=0.$* --samples 0 \
		--out build/crossings/column.slow_duty$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@

# The read bench runs the sequencer, so its falling-edge flops follow the duty.
build/crossings/read.slow_duty%.log:
	$(SIGNOFF) sim -j 1 $(CONFIG) read --corner slow --at duty=0.$* --samples 0 \
		--out build/crossings/read.slow_duty$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@

build/crossings/%.log:
	$(SIGNOFF) sim -j 1 $(CROSSINGS) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 \
		--out build/crossings/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@

clean:
	rm -rf build

# ---------------------------------------------------------------- model, logic and energy
# Each adds its own sources to all and its own targets.
include $(sort $(wildcard mk/*.mk))
