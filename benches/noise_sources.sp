* bias, pump and edge noise of the loop's other blocks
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
vdvdd  dvdd    0  {dvdd}
ven    en      0  {dvdd}
vbyp   bypass  0  0
vctp   vctrl_p 0  {vctrl_p:.6f}
vctm   vctrl_m 0  {vctrl_m:.6f}
{bands}
{icp}
vup    up      0  {dvdd}
vupb   upb     0  0
vdn    dn      0  {dvdd}
vdnb   dnb     0  0
vcm    vcm     0  1.55
vpad   padsrc  0  {pad:.4f}
rpad   padsrc  pad 50
vinp   cin_p   0  {cml_p:.4f}
vinm   cin_m   0  {cml_m:.4f}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* bias core into the vco's reference input and the pump, other sinks
* held at AVDD
xbias  avdd 0 en ib_vco avdd avdd avdd avdd avdd avdd avdd iz_pump
+      vcm_ref vcal_lo vcal_hi bias_ptat
xvb    avdd 0 vctrl_p vctrl_m {band_pins} ib_vco vb_p vb_m bypass vco
iib    0 ib_vco dc 0 ac 1

* pump with both switches on, outputs held near vcm by 10 kohm
xpump  avdd 0 dvdd up upb dn dnb {icp_pins} iz_pump outp outm bypass chargepump
rop    outp vcm 10k
rom    outm vcm 10k
iip    outm outp dc 0 ac 1

* receiver at its input threshold, loaded by the pfd input
xrx    dvdd 0 pad ref refclk_rx
cref   ref  0 10f

* fb buffer at its input crossing, into the divider clock
iibf   ib_fb 0 {iptat:.5e}
xbuf   avdd 0 dvdd 0 cin_p cin_m ib_fb d4c cml2cmos
cd4c   d4c  0 10f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* Spectra are written by wrdata, one file an analysis.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option rshunt=1e9
{nodeset}
.control
op
{analyses}
.endc
.end
