# ----------------------------------------------------------------------
# power_activity.tcl   Switching activity of the final power report
# ----------------------------------------------------------------------
# Densities are transitions per ns. OpenSTA sees no activity past the
# source of the generated clk_vco8, so its source flop is given the
# clock's own two transitions a period, which is 1 / clk_mc period.
set mc_period     [get_property [get_clocks clk_mc] period]
set refclk_period [get_property [get_clocks refclk] period]

set_power_activity -pins [get_pins {u_ref_monitor/vco8_clock*/Q}] \
    -density [expr {1.0 / $mc_period}] -duty 0.5

# Register writes in one REFCLK period in ten, rst_n static
set_power_activity -input_ports [get_ports {addr* wdata* we}] \
    -density [expr {0.1 / $refclk_period}] -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -density 0.0 -duty 1.0
