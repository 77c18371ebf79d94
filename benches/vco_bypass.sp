* vco bypass bench
* ----------------------------------------------------------------------
* vco_bypass.sp   Oscillator through a bypass fall and band steps
* ----------------------------------------------------------------------
* benches/vco_bypass.py fills the .param lines and the control block.

* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include header.spice
.include cells.spice
.include vco.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param avdd_v    = 2.5
.param dvdd_v    = 1.2
.param iref      = 20u
.param common    = 1.55
.param band_a    = 37
.param band_b    = 5
.param tstep1    = 5n
.param tstep2    = 155n
.param trise     = 50p
.param byp_start = 1.2
.param byp_end   = 1.2
.param tfall     = 10n
.param kick      = 100u

* The vco has a supply of its own, so that its current reads alone.
vavdd    avdd     0  {avdd_v}
vavdd_v  avdd_vco 0  {avdd_v}
vctp     vctrl_p  0  {common}
vctm     vctrl_m  0  {common}

vbyp   bypass  0  pwl(0 {byp_start} {tfall} {byp_start} {tfall + trise} {byp_end})

* band_a until tstep1, band_b until tstep2, then band_a again
.param bit_a5 = {floor(band_a / 32)}
.param bit_a4 = {floor(band_a / 16) - 2 * floor(band_a / 32)}
.param bit_a3 = {floor(band_a / 8) - 2 * floor(band_a / 16)}
.param bit_a2 = {floor(band_a / 4) - 2 * floor(band_a / 8)}
.param bit_a1 = {floor(band_a / 2) - 2 * floor(band_a / 4)}
.param bit_a0 = {band_a - 2 * floor(band_a / 2)}
.param bit_b5 = {floor(band_b / 32)}
.param bit_b4 = {floor(band_b / 16) - 2 * floor(band_b / 32)}
.param bit_b3 = {floor(band_b / 8) - 2 * floor(band_b / 16)}
.param bit_b2 = {floor(band_b / 4) - 2 * floor(band_b / 8)}
.param bit_b1 = {floor(band_b / 2) - 2 * floor(band_b / 4)}
.param bit_b0 = {band_b - 2 * floor(band_b / 2)}
vb5  band5  0  pwl(0 {dvdd_v * bit_a5} {tstep1} {dvdd_v * bit_a5} {tstep1 + trise} {dvdd_v * bit_b5}
+                  {tstep2} {dvdd_v * bit_b5} {tstep2 + trise} {dvdd_v * bit_a5})
vb4  band4  0  pwl(0 {dvdd_v * bit_a4} {tstep1} {dvdd_v * bit_a4} {tstep1 + trise} {dvdd_v * bit_b4}
+                  {tstep2} {dvdd_v * bit_b4} {tstep2 + trise} {dvdd_v * bit_a4})
vb3  band3  0  pwl(0 {dvdd_v * bit_a3} {tstep1} {dvdd_v * bit_a3} {tstep1 + trise} {dvdd_v * bit_b3}
+                  {tstep2} {dvdd_v * bit_b3} {tstep2 + trise} {dvdd_v * bit_a3})
vb2  band2  0  pwl(0 {dvdd_v * bit_a2} {tstep1} {dvdd_v * bit_a2} {tstep1 + trise} {dvdd_v * bit_b2}
+                  {tstep2} {dvdd_v * bit_b2} {tstep2 + trise} {dvdd_v * bit_a2})
vb1  band1  0  pwl(0 {dvdd_v * bit_a1} {tstep1} {dvdd_v * bit_a1} {tstep1 + trise} {dvdd_v * bit_b1}
+                  {tstep2} {dvdd_v * bit_b1} {tstep2 + trise} {dvdd_v * bit_a1})
vb0  band0  0  pwl(0 {dvdd_v * bit_a0} {tstep1} {dvdd_v * bit_a0} {tstep1 + trise} {dvdd_v * bit_b0}
+                  {tstep2} {dvdd_v * bit_b0} {tstep2 + trise} {dvdd_v * bit_a0})

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* As in the tuning bench, the reference sinks are bench currents set to
* the bias core's own iptat7 at this corner.
iref   ib_vco  0  {iref}
iquad  ib_quad 0  {iref}

xvco   avdd_vco 0 vctrl_p vctrl_m band5 band4 band3 band2 band1 band0 ib_vco vco_p vco_m
+      bypass vco
xquad  avdd 0 vco_p vco_m ib_quad i_p i_m q_p q_m div2_quad

* Starts the ring at once. The held run sets kick to 0.
ikick  xvco.n1_p  0  pulse(0 {kick} 10p 10p 10p 50p)

* output difference, watched while the ring is held
eheld  held  0  vco_p vco_m  1

* wire load between cells
xw_vcop  vco_p  0  cparasitic c=10f
xw_vcom  vco_m  0  cparasitic c=10f
xw_ip    i_p    0  cparasitic c=10f
xw_im    i_m    0  cparasitic c=10f
xw_qp    q_p    0  cparasitic c=10f
xw_qm    q_m    0  cparasitic c=10f

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap
.control
tran 5p 305n 0 5p
write point.raw v(vco_p) v(vco_m) i(vavdd_v)
.endc
.end
