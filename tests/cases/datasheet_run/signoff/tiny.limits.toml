# ---------------------------------------------------------------------------
# tiny.limits.toml   Excerpt of the clock generator's corners and limits
# ---------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 2.5
temp    = 27
params  = {dvdd = 1.2}

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 2.375
temp    = 105
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = {dvdd = 1.14}

[[spec]]
name   = "vco_high_edge"
about  = "Fastest band at cal_hi control, transistor VCO"
figure = "vco.fmax_ghz"
min    = 3.2
unit   = "GHz"

[[spec]]
name   = "loop_bandwidth"
about  = "Closed-loop bandwidth after pump trim, each divider ratio, model"
figure = "model.bw_mhz"
min    = 3.0
max    = 5.0
unit   = "MHz"

[[spec]]
name    = "random_jitter"
about   = "Integrated random jitter 10 kHz to 50 MHz at 3.2 GHz, model estimate"
figure  = "model.rj_ps"
max     = 6
unit    = "ps"
corners = ["typical"]
reason  = "the specification sets random jitter at the typical corner only"

[[spec]]
name   = "static_phase_error"
about  = "Static phase error at the PFD, untrimmed, transistor loop"
figure = "loop.static_phase_ps"
max    = 80
unit   = "ps"

[[spec]]
name    = "loop_bandwidth_stretch"
about   = "Closed-loop bandwidth after pump trim, stretch, model"
figure  = "model.bw_mhz"
min     = 3.4
max     = 4.6
unit    = "MHz"
stretch = true

[[spec]]
name    = "iq_spacing_error"
about   = "I/Q spacing error at 1.6 GHz"
figure  = "divider.iq_error_deg"
max     = 3
unit    = "deg"
samples = 3
corners = ["slow_hot"]
reason  = "the specification sets quadrature accuracy at the slow corner with mismatch"

[[spec]]
name    = "duty_cycle_low"
about   = "Least duty cycle of I and Q at 1.6 GHz"
figure  = "divider.duty_min_pct"
min     = 48
unit    = "%"
samples = 3
corners = ["slow_hot"]
reason  = "the specification sets duty cycle at the slow corner with mismatch"
