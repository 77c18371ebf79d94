* bias and pump noise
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
* The supplies ramp from zero in the first run, whose end seeds the
* operating point of the noise run, because the bias core has no operating
* point of its own at some corners.
vavdd  avdd    0  dc {vdd} pwl(0 0 {ramp:.3e} {vdd})
vdvdd  dvdd    0  dc {dvdd} pwl(0 0 {ramp:.3e} {dvdd})
ven    en      0  {dvdd}
{icp}
vup    up      0  {dvdd}
vupb   upb     0  0
vdn    dn      0  {dvdd}
vbyp   bypass  0  0
vdnb   dnb     0  0
vcm    vcm     0  1.55

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* Bias core. Its vco sink draws from a bench source near the vco's input
* level, and a noiseless transresistance of 1 ohm copies that current
* into ib_noise for the noise analysis. The other sinks are held at AVDD.
xbias  avdd 0 en ib_sink avdd avdd avdd avdd avdd avdd avdd iz_pump
+      vcm_ref vcal_lo vcal_hi bias_ptat
vsink  ib_level 0 dc {sink_level:.4f} ac 1
vmeas  ib_level ib_sink 0
hsink  ib_noise 0 vmeas 1

* pump with both switches on, outputs held near vcm by 10 kohm
xpump  avdd 0 dvdd up upb dn dnb {icp_pins} iz_pump outp outm bypass chargepump
rop    outp vcm 10k
rom    outm vcm 10k
iip    outm outp dc 0 ac 1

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
