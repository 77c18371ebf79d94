* vco free-running transient with seeded noise sources
* ----------------------------------------------------------------------
* ring_noise.sp   Free-running vco with seeded white noise currents
* ----------------------------------------------------------------------
* Fields in braces are filled in by benches/ring_noise.py, which leaves
* the filled deck in its run folder, where it runs by hand.

* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include {header}
.include {netlist}
.include {root}/spice/vco.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vavdd  avdd    0  {vdd}
vbyp   bypass  0  0
vctp   vctrl_p 0  {vctrl_p:.6f}
vctm   vctrl_m 0  {vctrl_m:.6f}
{bands}
iref   ib_vco  0  {iptat:.5e}

* ring start
istart xvco.n1_p 0 pulse(0 100u 10p 10p 10p 50p)

* Noise currents, one Gaussian sample-and-hold source a node, each held
* for ts. The quiet run keeps every source at zero deviation, so both
* runs see the same breakpoints and time steps.
{noise}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xvco   avdd 0 vctrl_p vctrl_m {band_pins} ib_vco vco_p vco_m bypass vco
xw1    vco_p 0 cparasitic c=10f
xw2    vco_m 0 cparasitic c=10f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* Periods are taken from the zero crossings of vco_p - vco_m in the raw
* file, about a thousand of them.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap rshunt=1e12 seed={seed}
.save v(vco_p) v(vco_m)
.control
tran {step:.3e} {stop:.4e} 0 {step:.3e}
write {raw}
.endc
.end
