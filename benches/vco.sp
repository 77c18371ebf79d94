* vco tuning bench
* ----------------------------------------------------------------------
* vco.sp   Oscillator frequency at one band over stepped controls
* ----------------------------------------------------------------------
* To run by hand, copy this deck into a signoff run folder of the vco
* bench (it holds header.spice and cells.spice) and give spice/vco.sp its
* full path. benches/oscillator.py fills the .param lines below.

* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include header.spice
.include cells.spice
.include vco.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param avdd_v  = 2.5
.param dvdd_v  = 1.2
.param iref    = 20u
.param common  = 1.55
.param band    = 32
.param tfirst  = 2n
.param tlevel  = 2.75n
.param trise   = 50p
.param level1  = -0.5
.param level2  = -0.25
.param level3  = 0
.param level4  = 0.25
.param level5  = 0.5
.param level6  = 0.7
.param shift1  = 0
.param shift2  = 0
.param shift3  = 0
.param shift4  = 0
.param shift5  = 0
.param shift6  = 0

vavdd  avdd    0  {avdd_v}
vbyp   bypass  0  0

* band bits at DVDD levels
vb5    band5   0  {dvdd_v * floor(band / 32)}
vb4    band4   0  {dvdd_v * (floor(band / 16) - 2 * floor(band / 32))}
vb3    band3   0  {dvdd_v * (floor(band / 8) - 2 * floor(band / 16))}
vb2    band2   0  {dvdd_v * (floor(band / 4) - 2 * floor(band / 8))}
vb1    band1   0  {dvdd_v * (floor(band / 2) - 2 * floor(band / 4))}
vb0    band0   0  {dvdd_v * (band - 2 * floor(band / 2))}

* Each control level is held for tlevel after a ramp of trise, the first
* for tfirst while the ring starts. The two sides move about common,
* which each level can shift for the common-mode gain.
vctp   vctrl_p 0  pwl(
+ 0                            {common + shift1 + level1 / 2}
+ {tfirst}                     {common + shift1 + level1 / 2}
+ {tfirst + trise}             {common + shift2 + level2 / 2}
+ {tfirst + tlevel}            {common + shift2 + level2 / 2}
+ {tfirst + tlevel + trise}    {common + shift3 + level3 / 2}
+ {tfirst + 2 * tlevel}        {common + shift3 + level3 / 2}
+ {tfirst + 2 * tlevel + trise} {common + shift4 + level4 / 2}
+ {tfirst + 3 * tlevel}        {common + shift4 + level4 / 2}
+ {tfirst + 3 * tlevel + trise} {common + shift5 + level5 / 2}
+ {tfirst + 4 * tlevel}        {common + shift5 + level5 / 2}
+ {tfirst + 4 * tlevel + trise} {common + shift6 + level6 / 2} )
vctm   vctrl_m 0  pwl(
+ 0                            {common + shift1 - level1 / 2}
+ {tfirst}                     {common + shift1 - level1 / 2}
+ {tfirst + trise}             {common + shift2 - level2 / 2}
+ {tfirst + tlevel}            {common + shift2 - level2 / 2}
+ {tfirst + tlevel + trise}    {common + shift3 - level3 / 2}
+ {tfirst + 2 * tlevel}        {common + shift3 - level3 / 2}
+ {tfirst + 2 * tlevel + trise} {common + shift4 - level4 / 2}
+ {tfirst + 3 * tlevel}        {common + shift4 - level4 / 2}
+ {tfirst + 3 * tlevel + trise} {common + shift5 - level5 / 2}
+ {tfirst + 4 * tlevel}        {common + shift5 - level5 / 2}
+ {tfirst + 4 * tlevel + trise} {common + shift6 - level6 / 2} )

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* The reference sinks are bench currents set to the bias core's own
* iptat7 at this corner, from a supply ramp of bias_ptat alone. The core
* needs that ramp to start without hints, and a microsecond of ring
* transient for every band would not fit the bench's time.
iref   ib_vco  0  {iref}
iquad  ib_quad 0  {iref}

xvco   avdd 0 vctrl_p vctrl_m band5 band4 band3 band2 band1 band0 ib_vco vco_p vco_m
+      bypass vco
xquad  avdd 0 vco_p vco_m ib_quad i_p i_m q_p q_m div2_quad

* A 50 ps kick into the first ring cell starts the ring at once instead of
* from numerical noise at its balanced operating point.
ikick  xvco.n1_p  0  pulse(0 100u 10p 10p 10p 50p)

* wire load between cells
xw_vcop  vco_p  0  cparasitic c=10f
xw_vcom  vco_m  0  cparasitic c=10f
xw_ip    i_p    0  cparasitic c=10f
xw_im    i_m    0  cparasitic c=10f
xw_qp    q_p    0  cparasitic c=10f
xw_qm    q_m    0  cparasitic c=10f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* benches/oscillator.py takes the frequency from the zero crossings of
* vco_p - vco_m over whole periods in the last 1.1 ns of each level. In a
* sweep of bands the window shrinks to 2.5 periods of the band below where
* that is shorter. The steering pair's emitter nodes settle within 1.6 ns
* of a step, which sets the time before each window. Steps of 5 ps read
* 0.07% low at 5 GHz against 4 ps, alike at every level.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap
.control
tran 5p 13n 0 5p
write point.raw v(vco_p) v(vco_m)
.endc
.end
