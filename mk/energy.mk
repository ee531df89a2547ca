# -----------------------------------------------------------------------------
# energy.mk    Read energy, frame energy and the energy plot
# -----------------------------------------------------------------------------

.PHONY: energy frame-energy energy-plot

ENERGY_DIR     = build/energy
ENERGY_SOURCES = benches/energy.sp benches/read_stimulus.spice tahsel/energy.py $(wildcard netlist/*.spice)
LIBERTY_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# kit library nearest each corner (fast is ff, 85 C, 1.95 V)
LIBERTY_tt     = $(LIBERTY_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
LIBERTY_fast   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ---------------------------------------------------------------- runs
# The runs need the generated netlists, the stimulus, the sequencer, the
# layout and the routed sequencer of mk/logic.mk, but not the rest of all. A
# failed run leaves its .part log and stops make.
ENERGY_BUILT   = $(GENERATED) $(STIMULUS) $(SEQUENCER) $(LAYOUT) build/flow/tahsel_sequencer_gates.spice

$(ENERGY_DIR)/energy.%.log: $(ENERGY_SOURCES) signoff/common/tahsel_energy.toml | $(ENERGY_BUILT)
	mkdir -p $(ENERGY_DIR)
	$(SIGNOFF) sim -j 1 $(CONFIG) energy --corner $* --out $(ENERGY_DIR)/energy.$* > $@.part 2>&1
	mv $@.part $@

$(ENERGY_DIR)/powerdown.%.log: benches/powerdown.sp $(wildcard netlist/*.spice) | $(ENERGY_BUILT)
	mkdir -p $(ENERGY_DIR)
	$(SIGNOFF) sim -j 1 $(CONFIG) powerdown --corner $* --out $(ENERGY_DIR)/powerdown.$* > $@.part 2>&1
	mv $@.part $@

# ---------------------------------------------------------------- figures
# signoff sim keeps the post-processing's own output in post.log and the
# deck's in run.log.
energy_figures    = $(ENERGY_DIR)/energy.$(1)/spec/energy/$(1)/post.log
powerdown_figures = $(ENERGY_DIR)/powerdown.$(1)/spec/powerdown/$(1)/run.log

energy: $(ENERGY_DIR)/energy.$(CORNER).log
	cat $(call energy_figures,$(CORNER))

frame-energy: $(ENERGY_DIR)/energy.tt.log $(ENERGY_DIR)/energy.fast.log \
              $(ENERGY_DIR)/powerdown.tt.log $(ENERGY_DIR)/powerdown.fast.log
	$(PYTHON) -m tahsel.frame_energy \
		tt=$(call energy_figures,tt),$(call powerdown_figures,tt),$(LIBERTY_tt) \
		fast=$(call energy_figures,fast),$(call powerdown_figures,fast),$(LIBERTY_fast) \
		> $(ENERGY_DIR)/frame.txt; status=$$?; cat $(ENERGY_DIR)/frame.txt; exit $$status

energy-plot: doc/energy_per_read.png

doc/energy_per_read.png: $(ENERGY_DIR)/energy.tt.log doc/plot_energy.py
	$(PYTHON) doc/plot_energy.py $(call energy_figures,tt) $@ "tt, 1.8 V, 27 C"
