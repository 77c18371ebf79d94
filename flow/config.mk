# ----------------------------------------------------------------------
# config.mk   ORFS configuration of pll_ctrl on ihp-sg13g2
# ----------------------------------------------------------------------
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------
export DESIGN_NAME        = pll_ctrl
export DESIGN_NICKNAME    = pll_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pll_ctrl.sdc

# The SDC is read again after the clock tree, where ORFS has unset SDC_FILE
export PLL_CTRL_SDC       = $(FLOW_DIR)/pll_ctrl.sdc

# abc maps a flat netlist against its slowest path, the REFCLK logic,
# and trades the speed of every shorter path for area, which left the
# VCO/8 counter a ripple chain. The clk_mc logic is synthesised as its
# own module (slang's name for the instance) to get its own mapping.
#
# u_toggle_reset is kept as well. Flat, it is the same logic as u_mc_reset
# (same clock, reset and input), and opt_merge folded the two into one
# synchroniser, which put half and vco8_clock back on the shared reset
# net.
export SYNTH_KEEP_MODULES = pll_ctrl_ref_monitor$$pll_ctrl.u_ref_monitor \
                            pll_ctrl_reset_sync$$pll_ctrl.u_toggle_reset

# ----------------------------------------------------------------------
# clk_mc period
# ----------------------------------------------------------------------
# clk_mc is VCO/4 at the oscillator's highest frequency, the top band at
# the filter's clamped control at fast_cold: 5.2412 GHz (vco_dividers
# fmax_all_ghz, clean-clone CI of commit 6c9cb11). The loss detector must
# count there when the loop runs to a clamp. pll_ctrl.sdc reads the
# period from CLK_MC_PERIOD_NS, and abc maps for the same figure.
VCO_FMAX_GHZ                  = 5.2412
export CLK_MC_PERIOD_NS      := $(shell awk 'BEGIN { printf "%.6f", 4 / $(VCO_FMAX_GHZ) }')
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk 'BEGIN { printf "%.0f", 1000 * $(CLK_MC_PERIOD_NS) }')

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------
# Liberty's fanout limit of 8 applies to the clock nets too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Without non-default rules on the clock nets, because repair_timing
# after the tree stops with ODB-0445 on them
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -apply_ndr none
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100

# ----------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 42

# Activity of the final power report, and the worst setup and hold
# slack of each corner for the flow bench
export PRE_FINAL_REPORT_TCL  = $(FLOW_DIR)/power_activity.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Decap cells break rule M1.b, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
