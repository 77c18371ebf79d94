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
.param start = 50n

.param iztc   = 20u
.param ibleed = 20u

* The bias cell is stood in by its outputs: iztc is the cell's own pump
* reference at this corner, which the pump current deck measures, and the
* filter references are its buffered levels.
vavdd   avdd    0  {vdd}
vdvdd   dvdd    0  {dvdd}
iiztc   iz_pump 0  {iztc}
ibleed  ib_bleed 0 {ibleed}
vcm     vcm_ref 0  1.550
vlo     vcal_lo 0  1.425
vhi     vcal_hi 0  1.675
vpre    pre     0  0
vbypass bypass  0  0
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
vref_src ref_src 0 pwl(0 0 50n 0 50.25n {dvdd} 55n {dvdd} 55.25n 0
+ 60n 0 60.25n {dvdd} 65n {dvdd} 65.25n 0 70n 0 70.25n {dvdd} 75n {dvdd} 75.25n 0
+ 80n 0 80.25n {dvdd} 85n {dvdd} 85.25n 0 90n 0 90.25n {dvdd} 95n {dvdd} 95.25n 0
+ 100n 0 100.25n {dvdd} 105n {dvdd} 105.25n 0)
vfb_src  fb_src  0 pwl(0 0 50n 0 50.25n {dvdd} 55n {dvdd} 55.25n 0
+ 60.02n 0 60.27n {dvdd} 65n {dvdd} 65.25n 0 69.98n 0 70.23n {dvdd} 75n {dvdd} 75.25n 0
+ 80.2n 0 80.45n {dvdd} 85n {dvdd} 85.25n 0 89.8n 0 90.05n {dvdd} 95n {dvdd} 95.25n 0
+ 100n 0 100.25n {dvdd} 105n {dvdd} 105.25n 0)
rref    ref_src ref_pad 50
rfb     fb_src  fb_pad  50
xpad_r  ref_pad 0 cparasitic c=200f
xpad_f  fb_pad  0 cparasitic c=200f

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xrx_r   dvdd 0 ref_pad ref refclk_rx
xrx_f   dvdd 0 fb_pad  fb  refclk_rx
xpfd    dvdd 0 ref fb pfd_rst up upb dn dnb pfd
xpump   avdd 0 dvdd up upb dn dnb icp4 icp3 icp2 icp1 icp0 iz_pump pump_p pump_m
+       bypass chargepump
xfilter avdd 0 outp outm pre cal_lo cal_hi vcm_ref vcal_lo vcal_hi ib_bleed
+       vctrl_p vctrl_m 0 loopfilter

* the pump's output current is measured into the filter
vsense_p pump_p outp 0
vsense_m pump_m outm 0

* differential test current for the pump's own output capacitance, which
* holds part of each pulse's charge at the end of a cycle
iacp    0 pump_p dc 0 ac 1
iacm    pump_m 0 dc 0 ac 1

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
* differential charge into the filter of the cycle with fb 200 ps late; the
* charge left on the pump's own output capacitance is added by the script
.meas tran charge_200ps integ par('i(vsense_p) - i(vsense_m)') from=77n to=87n

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap rshunt=1e9
.control
ac lin 1 10meg 10meg
let cap_p = imag((1 - i(vsense_p)) / v(pump_p)) / (2 * pi * 10e6)
let cap_m = imag((-1 - i(vsense_m)) / v(pump_m)) / (2 * pi * 10e6)
print cap_p cap_m
tran 0.1n 110n 0 20p
write pump_transfer.raw v(ref) v(fb) i(vsense_p) i(vsense_m) v(pump_p) v(pump_m)
.endc
.end
