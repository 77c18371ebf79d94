* half-mode Rz segment switch resistance
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include corner.sp
.include cells.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param itest = 10u

vavdd   avdd    0  {vdd}
vnode   node    0  1.55

* half from pll_ctrl, static, one copy held low and one held high
vint    int_src  0 0
rint    int_src  int_in  1k
vhalf   half_src 0 {dvdd}
rhalf   half_src half_in 1k

* test current out of the far end of each segment
iint_p  int_p    0 {itest}
iint_m  int_m    0 {itest}
ihalf_p half_p   0 {itest}
ihalf_m half_m   0 {itest}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* Each copy is the filter's own shifter with both segments on its gates.
xls_int   avdd 0 int_in  int_h  int_hb  loopfilter_shift
xseg_ip   avdd 0 node int_p  int_h  int_hb  loopfilter_half_segment
xseg_im   avdd 0 node int_m  int_h  int_hb  loopfilter_half_segment

xls_half  avdd 0 half_in half_h half_hb loopfilter_shift
xseg_hp   avdd 0 node half_p half_h half_hb loopfilter_half_segment
xseg_hm   avdd 0 node half_m half_h half_hb loopfilter_half_segment

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* Resistances are formed here in double precision, because the closed
* segment drops less than a millivolt and wrdata keeps six digits.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.csparam itest = {itest}
.option method=gear
.control
dc vnode 1.25 1.85 0.01
let closed_p = (v(node) - v(int_p)) / itest
let closed_m = (v(node) - v(int_m)) / itest
let open_p = (v(node) - v(half_p)) / itest
let open_m = (v(node) - v(half_m)) / itest
wrdata segment_p.txt closed_p open_p
wrdata segment_m.txt closed_m open_m
.endc
.end
