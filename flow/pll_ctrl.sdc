# ----------------------------------------------------------------------
# pll_ctrl.sdc   Clocks, crossings and port budgets of pll_ctrl
# ----------------------------------------------------------------------
current_design pll_ctrl

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------
# clk_mc's period comes from flow/config.mk (CLK_MC_PERIOD_NS), which
# also sets abc's target. The slow library is timed at the same figure,
# because ORFS reads one SDC for both corners, although slow_hot's own
# top is lower (3.7951 GHz).
if {![info exists ::env(CLK_MC_PERIOD_NS)]
    || ![string is double -strict $::env(CLK_MC_PERIOD_NS)]} {
    error "CLK_MC_PERIOD_NS is not a number, read pll_ctrl.sdc through flow/config.mk"
}
set refclk_period 10.0
set mc_period     $::env(CLK_MC_PERIOD_NS)
set count_period  [expr {2.0 * $mc_period}]

# fb is 100 MHz in lock. While the loop is open it reaches at most the
# oscillator's top frequency over the smallest ratio of 24 (218 MHz), so
# a 250 MHz clock bounds it.
set fb_period     4.0

create_clock -name refclk -period $refclk_period [get_ports refclk]
create_clock -name clk_mc -period $mc_period     [get_ports clk_mc]
create_clock -name fb     -period $fb_period     [get_ports fb]

# The VCO/8 counter and the loss detector run on a copy of the clk_mc
# toggle flop, so fmax/8 is a clock of its own.
create_generated_clock -name clk_vco8 -source [get_ports clk_mc] -divide_by 2 \
    [get_pins {u_ref_monitor/vco8_clock*/Q}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Port drive and load
# ----------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------
# Clock domain crossings
# ----------------------------------------------------------------------
# The VCO/8 Gray count is sampled by two refclk flops. Its delay is held
# below one count period, so the bits reach the first stage less than
# one Gray step apart, and the crossing has no hold check. The whole
# counter is the source, because synthesis merges the top Gray bit
# with the top binary bit.
set vco_counter [get_cells {u_ref_monitor/u_vco_counter.*}]
set vco_first   [get_pins  {u_vco_sync.first*/D}]
set_max_delay $count_period -ignore_clock_latency -from $vco_counter -to $vco_first
set_false_path -hold -from $vco_counter -to $vco_first

# The fb Gray count is sampled by two flops on falling refclk edges,
# bounded the same way by one fb period.
set fb_gray  [get_cells {u_fb_counter.*}]
set fb_first [get_pins  {u_fb_sync.first*/D}]
set_max_delay $fb_period -ignore_clock_latency -from $fb_gray -to $fb_first
set_false_path -hold -from $fb_gray -to $fb_first

# The refclk toggle is synchronised by two clk_vco8 flops. One count
# period keeps its delay small against the 16 counts the loss detector
# waits.
set toggle      [get_cells {ref_toggle*}]
set toggle_sync [get_pins  {u_ref_monitor/ref_sync?0?*/D}]
set_max_delay $count_period -ignore_clock_latency -from $toggle -to $toggle_sync
set_false_path -hold -from $toggle -to $toggle_sync

# ----------------------------------------------------------------------
# Asynchronous resets
# ----------------------------------------------------------------------
# rst_n and ref_lost assert the reset synchronisers at once, and each
# releases through two flops of its own clock. The assertion is bounded
# and gets no removal check. u_toggle_reset is kept as a module of its
# own (see config.mk), so its flops carry a hierarchical name.
set reset_sync_clear [get_pins {u_*_reset.stages*/RESET_B u_toggle_reset/stages*/RESET_B}]
set ref_lost         [get_cells {u_ref_monitor/ref_lost*}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n] -to $reset_sync_clear
set_false_path -hold -from [get_ports rst_n]
set_max_delay $count_period -ignore_clock_latency -from $ref_lost -to $reset_sync_clear
set_false_path -hold -from $ref_lost -to $reset_sync_clear

# clk_vco8 is held low while the toggle's reset synchroniser holds its
# reset, and rises first two clk_mc edges after that release. The clk_mc
# synchroniser releases on the same clk_mc edge or, after a metastable
# first stage, one edge apart, so there is no clk_vco8 edge at its
# release for a removal check.
set mc_release [get_cells {u_mc_reset.stages?1?*}]
set_false_path -hold -from $mc_release -to [all_registers -clock clk_vco8 -async_pins]

# ----------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers once the
# tree is built, and from the refclk port before.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival refclk]

# Register port, launched and captured by the host on rising refclk
set register_inputs [get_ports {addr* wdata* we}]
set_input_delay  {*}$outside -max 4.0 $register_inputs
set_input_delay  {*}$outside -min 0.0 $register_inputs
set_output_delay {*}$outside -max 4.0 [get_ports rdata*]
set_output_delay {*}$outside -min 0.0 [get_ports rdata*]

# rst_n is asynchronous, and its delay only starts the bound above
set_input_delay  {*}$outside 0.0 [get_ports rst_n]

# The analog controls settle within half a refclk period, so the pump,
# filter switches and divider see them well before the next edge.
set analog_outputs [get_ports {band* icp* nsel* half pre cal_lo cal_hi bypass pfd_rst div_rst locked lol cal_err}]
set_output_delay {*}$outside -max 5.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
