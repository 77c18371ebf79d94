* pfd and pump charge against phase offset
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include corner.sp
.include cells.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param code  = 21
.param start = 1.4u

* Both supplies ramp from zero, which starts the delta-Vbe core at every
* corner without node hints. The filter is precharged and the pump
* reference bypassed until just before the clocks start.
vavdd   avdd    0  pwl(0 0 200n {vdd})
vdvdd   dvdd    0  pwl(0 0 200n {dvdd})
ven     en      0  pwl(0 0 200n {dvdd})
vpre    pre     0  pwl(0 {dvdd} {start - 200n} {dvdd} {start - 199n} 0)
vbypass bypass  0  pwl(0 {dvdd} {start - 200n} {dvdd} {start - 199n} 0)
vpfdrst pfd_rst 0  pwl(0 {dvdd} {start - 20n} {dvdd} {start - 19n} 0)
vcallo  cal_lo  0  0
vcalhi  cal_hi  0  0
vicp4   icp4    0  {dvdd * (floor(code / 16) - 2 * floor(code / 32))}
vicp3   icp3    0  {dvdd * (floor(code / 8) - 2 * floor(code / 16))}
vicp2   icp2    0  {dvdd * (floor(code / 4) - 2 * floor(code / 8))}
vicp1   icp1    0  {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vicp0   icp0    0  {dvdd * (code - 2 * floor(code / 2))}

* REFCLK-like pads, 50 ohm and 200 ps edges. The fb edge of each cycle
* is moved by the next offset of the sweep (0, +-20 ps, +-200 ps here).
vref_src ref_src 0 pwl(0 0 1.4u 0 1.40025u {dvdd} 1.405u {dvdd} 1.40525u 0
+ 1.41u 0 1.41025u {dvdd} 1.415u {dvdd} 1.41525u 0 1.42u 0 1.42025u {dvdd} 1.425u {dvdd} 1.42525u 0
+ 1.43u 0 1.43025u {dvdd} 1.435u {dvdd} 1.43525u 0 1.44u 0 1.44025u {dvdd} 1.445u {dvdd} 1.44525u 0
+ 1.45u 0 1.45025u {dvdd} 1.455u {dvdd} 1.45525u 0)
vfb_src  fb_src  0 pwl(0 0 1.4u 0 1.40025u {dvdd} 1.405u {dvdd} 1.40525u 0
+ 1.41002u 0 1.41027u {dvdd} 1.415u {dvdd} 1.41525u 0 1.41998u 0 1.42023u {dvdd} 1.425u {dvdd} 1.42525u 0
+ 1.4302u 0 1.43045u {dvdd} 1.435u {dvdd} 1.43525u 0 1.4398u 0 1.44005u {dvdd} 1.445u {dvdd} 1.44525u 0
+ 1.45u 0 1.45025u {dvdd} 1.455u {dvdd} 1.45525u 0)
rref    ref_src ref_pad 50
rfb     fb_src  fb_pad  50
xpad_r  ref_pad 0 cparasitic c=200f
xpad_f  fb_pad  0 cparasitic c=200f

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xbias   avdd 0 en ib_vco ib_quad ib_div ib_cki ib_ckq ib_mc ib_fb ib_bleed
+       iz_pump vcm_ref vcal_lo vcal_hi bias_ptat
xrx_r   dvdd 0 ref_pad ref refclk_rx
xrx_f   dvdd 0 fb_pad  fb  refclk_rx
xpfd    dvdd 0 ref fb pfd_rst up upb dn dnb pfd
xpump   avdd 0 dvdd up upb dn dnb icp4 icp3 icp2 icp1 icp0 iz_pump pump_p pump_m
+       bypass chargepump
xfilter avdd 0 outp outm pre cal_lo cal_hi vcm_ref vcal_lo vcal_hi ib_bleed
+       vctrl_p vctrl_m loopfilter

* the pump's output current is measured into the filter
vsense_p pump_p outp 0
vsense_m pump_m outm 0

* sinks of the cells not in this bench
rl_vco  avdd ib_vco   50k
rl_quad avdd ib_quad  50k
rl_div  avdd ib_div   50k
rl_cki  avdd ib_cki   50k
rl_ckq  avdd ib_ckq   50k
rl_mc   avdd ib_mc    50k
rl_fb   avdd ib_fb    50k

* wire load between cells, and the vco's control inputs
xw_ref  ref      0 cparasitic c=10f
xw_fb   fb       0 cparasitic c=10f
xw_up   up       0 cparasitic c=10f
xw_upb  upb      0 cparasitic c=10f
xw_dn   dn       0 cparasitic c=10f
xw_dnb  dnb      0 cparasitic c=10f
xw_outp pump_p   0 cparasitic c=10f
xw_outm pump_m   0 cparasitic c=10f
xw_vcp  vctrl_p  0 cparasitic c=10f
xw_vcm  vctrl_m  0 cparasitic c=10f
xw_izp  iz_pump  0 cparasitic c=10f
xw_ibl  ib_bleed 0 cparasitic c=10f
xw_cm   vcm_ref  0 cparasitic c=10f
xw_clo  vcal_lo  0 cparasitic c=10f
xw_chi  vcal_hi  0 cparasitic c=10f
xl_vcp  vctrl_p  0 cparasitic c=40f
xl_vcm  vctrl_m  0 cparasitic c=40f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* differential charge of the cycle with fb 200 ps late
.meas tran charge_200ps integ par('i(vsense_p) - i(vsense_m)') from=1.427u to=1.437u

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap rshunt=1e9
.control
tran 10p 1.46u 0 20p
write pump_transfer.raw v(ref) v(fb) i(vsense_p) i(vsense_m) v(outp) v(outm)
.endc
.end
