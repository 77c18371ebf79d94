* vco device noise at bias points over the cycle
* Fields in braces are filled in by benches/jitter.py, which leaves the
* filled deck in its run folder, where it runs by hand.
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include {header}
.include {netlist}

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vavdd  avdd    0  {vdd}
vctp   vctrl_p 0  {vctrl_p:.6f}
vctm   vctrl_m 0  {vctrl_m:.6f}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* Ring cells opened at each point: inputs, load gate line and tail line
* are held by bench sources at the voltages of the running ring, so each
* cell shows only its own devices' noise. A copy of the next cell loads
* the outputs, and the noise is read through a test current between them.
{cells}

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
