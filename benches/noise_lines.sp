* vco tail-line and reference low-pass noise
* Fields in braces are filled in by benches/jitter.py, which leaves the
* filled deck in its run folder, where it runs by hand.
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

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* Whole vco for its bias lines, read at the nodes that the ring's cells
* see, so that every filter resistor's noise is counted. The 1 F bench
* capacitor holds the reference gate line still at every noise frequency,
* so the filter and reference noise stay with the bias and are not
* counted twice.
xvt    avdd 0 vctrl_p vctrl_m {band_pins} ib_vco vt_p vt_m bypass vco
cfg    xvt.fg avdd 1
{line_sources}

* Whole vco for its reference low-pass, driven by a test current at its
* reference input
iflt   ib_flt  0  {iptat:.5e}
xvf    avdd 0 vctrl_p vctrl_m {band_pins} ib_flt vf_p vf_m bypass vco
iib    0 ib_flt dc 0 ac 1

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* Spectra are written by wrdata, one file an analysis.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
{options}
{nodeset}
.control
{analyses}
.endc
.end
