* loop filter clamp hold and leakage
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include corner.sp
.include cells.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param ibleed = 20u
.param ihold  = 320u

* The bias cell is stood in by its buffered levels and its PTAT bleed sink.
vavdd   avdd    0  {vdd}
vcm     vcm_ref 0  1.550
vlo     vcal_lo 0  1.425
vhi     vcal_hi 0  1.675
ibleed  ib_bleed 0 {ibleed}
vpre    pre     0  0
vcallo  cal_lo  0  0
vcalhi  cal_hi  0  0

* the pump at full current, pushing into outp and pulling from outm, then
* the reverse
ipump_p 0 outp pwl(0 0 0.5u 0 0.51u {ihold} 3u {ihold} 3.02u {-ihold} 5.5u {-ihold})
ipump_m outm 0 pwl(0 0 0.5u 0 0.51u {ihold} 3u {ihold} 3.02u {-ihold} 5.5u {-ihold})

* leakage probe, a node swept through the control range
vprobe  probe   0  1.55
vna     na_probe 0 {vdd - 0.9}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xfilter avdd 0 outp outm pre cal_lo cal_hi vcm_ref vcal_lo vcal_hi ib_bleed
+       vctrl_p vctrl_m loopfilter
xw_outp outp    0 cparasitic c=10f
xw_outm outm    0 cparasitic c=10f
xw_vcp  vctrl_p 0 cparasitic c=10f
xw_vcm  vctrl_m 0 cparasitic c=10f
xl_vcp  vctrl_p 0 cparasitic c=40f
xl_vcm  vctrl_m 0 cparasitic c=40f

* one clamp with its own threshold cell on the probe node
xcb     avdd 0 vcal_hi vcal_lo ni pc vthi vtlo na_probe loopfilter_clamp_bias
xcl     avdd 0 probe ni vthi vtlo loopfilter_clamp

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
.meas tran hold_max max v(outp) from=2.5u to=3u
.meas tran hold_min min v(outp) from=5u to=5.5u

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=gear maxord=2
.control
dc vprobe 1.25 1.85 0.01
wrdata leak.txt i(vprobe)
tran 2n 5.5u
write clamp.raw v(outp) v(outm) v(vctrl_p) v(vctrl_m)
.endc
.end
