# ============================================================================
# config.mk  Sequencer design settings for the stock OpenROAD flow
# ============================================================================

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)

# ---- Design -----------------------------------------------------------------
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_FLOW)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE after synthesis, so the post-tree step reads this.
export SEQUENCER_SDC      = $(SDC_FILE)

# ---- Corners ----------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- Floorplan --------------------------------------------------------------
# The stock grid's TopMetal1 straps need a core at least 54 um wide.
export DIE_AREA           = 0 0 100.32 100.17
export CORE_AREA          = 17.28 17.01 83.04 83.16
export MAKE_TRACKS        = $(SEQUENCER_FLOW)/make_tracks.tcl

# ---- Placement --------------------------------------------------------------
export PLACE_DENSITY      = 0.60

# Timing-driven placement aborts in OpenSTA's required-time search
# (RequiredCmp::requiredsSave under Rebuffer::fullyRebuffer) on this netlist.
export GPL_TIMING_DRIVEN  = 0

# ---- Clock tree and repair --------------------------------------------------
# Liberty caps fanout at 8, clock nets included. TritonCTS crashes (signal
# 11) while it balances the latency of command_clk, which also drives the
# inverter clear_invert, so the stock arguments are given with
# -no_insertion_delay.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets \
                                -distance_between_buffers 100 -sink_clustering_size 8 \
                                -no_insertion_delay
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.02

# ---- Routing ----------------------------------------------------------------
export FASTROUTE_TCL      = $(SEQUENCER_FLOW)/fastroute.tcl
