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
GENERATED = $(foreach g,$(GROUPS),netlist/array_slice_g$(g).spice netlist/group_slice_g$(g).spice)
STIMULUS  = benches/read_stimulus.spice benches/column_stimulus.spice
SEQUENCER = build/rtl/tahsel_sequencer.vvp

.PHONY: all deps read test column column-low sa-offset powerdown signoff clean

all: $(GENERATED) $(STIMULUS) $(SEQUENCER)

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

$(SEQUENCER): rtl/tahsel_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- main job and tests
read: deps all
	$(SIGNOFF) sim -j 1 $(CONFIG) read --corner $(CORNER)

test: deps all
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- single benches
column: deps all
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) column --corner slow --samples 100

column-low: deps all
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) column --corner slow --at vdd=1.4 --samples 100

sa-offset: deps all
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) sa_offset --corner tt --samples 100

powerdown: deps all
	$(SIGNOFF) sim -j 1 $(CONFIG) powerdown --corner fast

signoff: deps all
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
