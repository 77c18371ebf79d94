* vco impulse sensitivity bench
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

* The delta-Vbe sinks are copied by bench sources, as in the vco bench.
iref   ib_vco  0  {iptat:.5e}
iquad  ib_quad 0  {iptat:.5e}

* A 50 ps kick into the first ring cell starts the ring at once, in every
* run alike.
ikick  xvco.n1_p 0 pulse(0 100u 10p 10p 10p 50p)

* Charge kicks, each a short current pulse between the two nodes of a
* differential pair. They sit outside the vco and are left out of the
* unkicked run. The sensitivity runs put their DC steps here instead.
{kicks}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xvco   avdd 0 vctrl_p vctrl_m {band_pins} ib_vco vco_p vco_m bypass vco
xquad  avdd 0 vco_p vco_m ib_quad i_p i_m q_p q_m div2_quad
xw_vp  vco_p 0 cparasitic c=10f
xw_vm  vco_m 0 cparasitic c=10f
xw_ip  i_p   0 cparasitic c=10f
xw_im  i_m   0 cparasitic c=10f
xw_qp  q_p   0 cparasitic c=10f
xw_qm  q_m   0 cparasitic c=10f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* Crossing times of vco_p - vco_m are taken from the raw file, because a
* kick moves them by about 1 ps and .meas would need one line a crossing.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
{options}
{nodeset}
.save {save}
.control
tran {step:.3e} {stop:.4e} 0 {step:.3e}
write {raw}
.endc
.end
