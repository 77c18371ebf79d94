* edge noise of the REFCLK receiver and the fb buffer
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
vdvdd  dvdd    0  {dvdd}
vpad   padsrc  0  dc {pad:.4f} ac 1
rpad   padsrc  pad 50
vinp   cin_p   0  dc {cml_common:.4f} ac 1
vinm   cin_m   0  {cml_common:.4f}
iibf   ib_fb   0  {iptat:.5e}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* The Schmitt stage regenerates, so it has no operating point on its edge.
* Its switching node is held at mid-supply by a bench source instead, and
* a noiseless 1 ohm transresistance copies that source's current, which
* carries the stage's own noise, into rx_noise.
xrx    dvdd 0 pad ref refclk_rx
cref   ref  0 10f
vhold  xrx.sense 0 {hold:.4f}
hrx    rx_noise 0 vhold 1

* The fb buffer biases itself at its threshold, where its edges cross.
xbuf   avdd 0 dvdd 0 cin_p cin_m ib_fb d4c cml2cmos
cd4c   d4c  0 10f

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
