* filter switch shifter release
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include corner.sp
.include cells.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vavdd   avdd    0  {vdd}
vdvdd   dvdd    0  {dvdd}
vref    vref    0  1.55

* the sequencer's output, a DVDD gate with 100 ps edges
vctl    ctl_src 0  pulse(0 {dvdd} 10n 100p 100p 40n 100n)
rctl    ctl_src ctl 1k

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* one shifter with the two switch pairs that it drives, onto a precharged
* node pair
xshift  avdd 0 ctl on onb loopfilter_shift
xsw_p   avdd 0 node c1 vref on onb loopfilter_switch_pair
xsw_m   avdd 0 node c1 vref on onb loopfilter_switch_pair
xw_ctl  ctl  0 cparasitic c=10f
xw_on   on   0 cparasitic c=10f
xw_onb  onb  0 cparasitic c=10f
vnode   node 0 1.55
vc1     c1   0 1.55

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* release, from ctl falling to on falling and onb rising through mid-supply
.meas tran release_on  trig v(ctl) val={dvdd/2} fall=1 targ v(on)  val={vdd/2} fall=1
.meas tran release_onb trig v(ctl) val={dvdd/2} fall=1 targ v(onb) val={vdd/2} rise=1

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap
.control
tran 10p 100n 0 20p
write filter_switch.raw v(ctl) v(on) v(onb)
.endc
.end
