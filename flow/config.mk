# -----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the sequencer
# -----------------------------------------------------------------------------

export DESIGN_NAME     = tahsel_sequencer_pins
export DESIGN_NICKNAME = tahsel_sequencer
export PLATFORM        = sky130hd

TAHSEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(TAHSEL_ROOT)/rtl/tahsel_sequencer.sv $(TAHSEL_ROOT)/flow/tahsel_sequencer_pins.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TAHSEL_ROOT)/flow/tahsel_sequencer.sdc
export TAHSEL_SDC         = $(SDC_FILE)
export TAHSEL_FLOW        = $(TAHSEL_ROOT)/flow

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# ---------------------------------------------------------------- clock tree
# The OR with PD drives the four state flops, their two falling-edge copies
# and the address clock gate, and the gate drives the six address flops, all
# within a block 36 um across. CTS would give each of those two nets a root
# and a leaf buffer, four more switching stages before RA, so it is pointed
# at the CLK port alone, whose one sink is the OR, and builds no tree.
export CTS_ARGS = -clk_nets CLK

# ---------------------------------------------------------------- ports
# Only the inputs are buffered. An output buffer is one more stage from the
# clock to each control line, and the lines are short.
export BUFFER_PORTS_ARGS = -inputs

# ---------------------------------------------------------------- timing repair
# Repair after CTS runs in POST_CTS_TCL, with the SDC read again, so the
# input budgets are judged against the propagated clock as placed.
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TAHSEL_ROOT)/flow/post_cts.tcl

# The stock global route step redefines the clock with its period alone, which
# drops the 45% waveform, so the SDC is read again after it.
export POST_GLOBAL_ROUTE_TCL  = $(TAHSEL_ROOT)/flow/post_global_route.tcl
