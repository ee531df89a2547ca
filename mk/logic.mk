# -----------------------------------------------------------------------------
# logic.mk    Sequencer flow, gate netlist and logic benches
# -----------------------------------------------------------------------------

FLOW_WORK = build/flow/run
GATES     = build/flow/tahsel_sequencer_gates.spice build/flow/tahsel_macro_gates.spice

.PHONY: logic flow sequencer-energy read-gates

all: $(GATES)

# ---------------------------------------------------------------- gate netlist
# The flow runs once in the build, so the power-down bench can simulate the
# very netlist that the flow routed.
$(GATES) &: rtl/tahsel_sequencer.sv $(wildcard flow/*) tahsel/flow_figures.py tahsel/gates.py netlist/tahsel_macro.spice
	rm -rf $(FLOW_WORK)
	$(PYTHON) -m tahsel.flow_figures run $(FLOW_WORK)
	$(PYTHON) -m tahsel.gates $(FLOW_WORK) build/flow

# ---------------------------------------------------------------- benches
logic: deps
	$(SIGNOFF) sim $(CONFIG) logic --out build/logic

flow: deps
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow/signoff

# Outside CI: its figure goes into the datasheet and no row names it.
sequencer-energy: deps all
	$(SIGNOFF) sim -j 1 $(CONFIG) sequencer_energy --corner tt --out build/sequencer_energy

# The whole read with the routed sequencer as transistors, about 20 minutes a
# corner.
read-gates: deps all
	$(SIGNOFF) sim -j 1 $(CONFIG) read_gates --corner $(CORNER) --out build/read_gates/$(CORNER)
