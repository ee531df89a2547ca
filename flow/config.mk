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

# ---------------------------------------------------------------- cells
# The address load select is the one path from RD that is long. A mux2 takes
# 1.2 ns from its select at the slow corner, which the 2 ns set-up cannot
# carry beside the hold that the clock tree asks, so the select is built of
# plain gates.
export DONT_USE_CELLS += sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 \
    sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__mux2_8 sky130_fd_sc_hd__mux2i_1 \
    sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__mux2i_4

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# ---------------------------------------------------------------- clock tree
# Large clusters keep the tree short, because its delay is what RD and A must
# hold past the CLK pin.
export CTS_CLUSTER_SIZE     = 40
export CTS_CLUSTER_DIAMETER = 100

# ---------------------------------------------------------------- timing repair
# Repair after CTS runs in POST_CTS_TCL, with the SDC read again, so the
# input budgets are judged against the propagated clock of the built tree.
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TAHSEL_ROOT)/flow/post_cts.tcl

# The stock global route step redefines the clock with its period alone, which
# drops the 45% waveform, so the SDC is read again after it.
export POST_GLOBAL_ROUTE_TCL  = $(TAHSEL_ROOT)/flow/post_global_route.tcl
