# ----------------------------------------------------------------------
# tiny.toml   Excerpt of the clock generator's configuration
# ----------------------------------------------------------------------
include = "signoff/tiny.limits.toml"

[[cell]]
name       = "div2_quad"
layout     = "build/layout/div2_quad.gds"
ports      = "avdd avss clk_p clk_m iptat i_p i_m q_p q_m"
parasitics = "c"

[[bench]]
name    = "vco"
command = "python3 benches/vco_bench.py"
cell    = ["bias_ptat", "vco_delay", "vco_mixer", "div2_quad"]

[[bench]]
name    = "model"
command = "python3 benches/model_bench.py"
cell    = ["bias_ptat", "chargepump", "loopfilter", "div2_quad"]

[[bench]]
name    = "loop"
command = "python3 benches/loop_bench.py"
cell    = ["bias_ptat", "chargepump", "loopfilter", "div2_quad"]

[[bench]]
name    = "divider"
command = "python3 benches/divider_bench.py"
cell    = ["bias_ptat", "vco_delay", "vco_mixer", "div2_quad", "cml2cmos"]

[[spec]]
name   = "pump_slope"
about  = "PFD and pump charge slope against 2 Icp, schematic"
figure = "model.pump_slope_err_pct"
max    = 3
unit   = "%"
