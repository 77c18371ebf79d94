* loop filter differential impedance
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include corner.sp
.include cells.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* half is 1 for the half-mode filter
.param half = 0

* The references stand in for the bias cell's low-impedance buffers and
* its PTAT bleed sink, so that the operating point needs no start-up.
vavdd   avdd    0  {vdd}
vcm     vcm_ref 0  1.550
vlo     vcal_lo 0  1.425
vhi     vcal_hi 0  1.675
ibleed  ib_bleed 0 20u
vpre    pre     0  0
vcallo  cal_lo  0  0
vcalhi  cal_hi  0  0
vhalf   half    0  {dvdd * half}

* differential test current, one ampere into outp and out of outm
iacp    0 outp  dc 0 ac 1
iacm    outm 0  dc 0 ac 1

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xfilter avdd 0 outp outm pre cal_lo cal_hi vcm_ref vcal_lo vcal_hi ib_bleed
+       vctrl_p vctrl_m half loopfilter
xw_outp outp     0 cparasitic c=10f
xw_outm outm     0 cparasitic c=10f
xw_vcp  vctrl_p  0 cparasitic c=10f
xw_vcm  vctrl_m  0 cparasitic c=10f
xl_vcp  vctrl_p  0 cparasitic c=40f
xl_vcm  vctrl_m  0 cparasitic c=40f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* per-side impedance is v(outp) and -v(outm) in ohms. The sweep starts at
* 100 kHz, above the 3 Mohm common-mode sense resistors.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap rshunt=1e9
.control
op
ac dec 10 100k 1g
let zp = v(outp)
let zm = -v(outm)
wrdata impedance_p.txt zp
wrdata impedance_m.txt zm
.endc
.end
