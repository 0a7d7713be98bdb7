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

# The flow unsets SDC_FILE after synthesis, so the post-CTS step reads this.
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

# The column's pins are driven by the decode gates and flip-flops themselves.
# Port buffers would switch with every access on the sequencer's rail.
export DONT_BUFFER_PORTS  = 1

# Timing-driven placement aborts in OpenSTA's required-time search
# (RequiredCmp::requiredsSave under Rebuffer::fullyRebuffer) on this netlist.
export GPL_TIMING_DRIVEN  = 0

# ---- Clock tree and repair --------------------------------------------------
# No clock tree is built. clk reaches four pins and command_clk five, which
# the nets drive with a skew of a few ps, while a tree's buffers switching at
# 400 MHz would draw more than half of the slice's supply current. The clocks
# are set aside while the tree step runs and read again after it.
export PRE_CTS_TCL            = $(SEQUENCER_FLOW)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
# Hold is repaired to the SDC's own uncertainty and clock-gate margins. A
# repair margin beyond them put delay cells on the counter's outputs, which
# switch every access.
export HOLD_SLACK_MARGIN      = 0.0
export SETUP_SLACK_MARGIN     = 0.02

# ---- Routing ----------------------------------------------------------------
export FASTROUTE_TCL      = $(SEQUENCER_FLOW)/fastroute.tcl

# ---- Fill -------------------------------------------------------------------
# Plain fill only. The platform's decap cells would fill most of the core and
# leak 0.19 uA at tt, as much as the rest of a bank's hold current.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
