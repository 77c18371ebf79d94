* loop filter clamp hold under the pump, and clamp leakage
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include corner.sp
.include cells.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param code   = 31
.param edge   = 5n
.param iztc   = 20u
.param ibleed = 20u

* The bias cell is stood in by its outputs. iztc is its pump reference at
* this corner, as the pump current deck measures it.
vavdd   avdd    0  {vdd}
vdvdd   dvdd    0  {dvdd}
iiztc   iz_pump 0  {iztc}
vcm     vcm_ref 0  1.550
vlo     vcal_lo 0  1.425
vhi     vcal_hi 0  1.675
ibleed  ib_bleed 0 {ibleed}
vcallo  cal_lo  0  0
vcalhi  cal_hi  0  0
vbypass bypass  0  0
vicp4   icp4    0  {dvdd * (floor(code / 16) - 2 * floor(code / 32))}
vicp3   icp3    0  {dvdd * (floor(code / 8) - 2 * floor(code / 16))}
vicp2   icp2    0  {dvdd * (floor(code / 4) - 2 * floor(code / 8))}
vicp1   icp1    0  {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vicp0   icp0    0  {dvdd * (code - 2 * floor(code / 2))}

* Precharge is asserted until 0.2 us, as in the loop's start. With the
* filter's nodes free at the operating point, no solver found it at
* slow_cold and the transient began from a pseudo-transient state with both
* nodes near 1.29 V.
vpre    pre     0  pwl(0 {dvdd} 0.2u {dvdd} {0.2u + edge} 0)

* up held from 0.5 us, pushing into outp and pulling from outm, then dn
* held from 3 us
vup     up      0  pwl(0 0 0.5u 0 {0.5u + edge} {dvdd} 3u {dvdd} {3u + edge} 0)
vupb    upb     0  pwl(0 {dvdd} 0.5u {dvdd} {0.5u + edge} 0 3u 0 {3u + edge} {dvdd})
vdn     dn      0  pwl(0 0 3u 0 {3u + edge} {dvdd})
vdnb    dnb     0  pwl(0 {dvdd} 3u {dvdd} {3u + edge} 0)

* leakage probe, a node swept through the control range
vprobe  probe   0  1.55
vna     na_probe 0 {vdd - 0.9}

* half input of the probe's segment, low for the first sweep and high
* for the second
vhalf   half_src 0 0
rhalf   half_src half 1k

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xpump   avdd 0 dvdd up upb dn dnb icp4 icp3 icp2 icp1 icp0 iz_pump outp outm
+       bypass chargepump
xfilter avdd 0 outp outm pre cal_lo cal_hi vcm_ref vcal_lo vcal_hi ib_bleed
+       vctrl_p vctrl_m 0 loopfilter
xw_outp outp    0 cparasitic c=10f
xw_outm outm    0 cparasitic c=10f
xw_vcp  vctrl_p 0 cparasitic c=10f
xw_vcm  vctrl_m 0 cparasitic c=10f
xw_up   up      0 cparasitic c=10f
xw_upb  upb     0 cparasitic c=10f
xw_dn   dn      0 cparasitic c=10f
xw_dnb  dnb     0 cparasitic c=10f
xw_izp  iz_pump 0 cparasitic c=10f
xl_vcp  vctrl_p 0 cparasitic c=40f
xl_vcm  vctrl_m 0 cparasitic c=40f

* one clamp with its own threshold cell on the probe node
xcb     avdd 0 vcal_hi vcal_lo ni pc vthi vtlo na_probe loopfilter_clamp_bias
xcl     avdd 0 probe ni vthi vtlo loopfilter_clamp

* the node's half-mode segment, with both switch terminals at the probe
xls     avdd 0 half half_h half_hb loopfilter_shift
xhs     avdd 0 probe probe_c1 half_h half_hb loopfilter_half_segment
xw_half half    0 cparasitic c=10f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
.meas tran hold_max max v(outp) from=2.5u to=3u
.meas tran hold_min min v(outp) from=5u to=5.5u

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=gear maxord=2
.csparam dvdd_level = {dvdd}
.control
dc vprobe 1.25 1.85 0.01
wrdata leak_integer.txt i(vprobe)
alter vhalf dc = $&dvdd_level
dc vprobe 1.25 1.85 0.01
wrdata leak_half.txt i(vprobe)
alter vhalf dc = 0
* 1 ns steps, because at 2 ns the transient stopped at the up to dn swap
* at fast_cold once the filter carried its half-mode segments
tran 1n 5.5u
write clamp.raw v(outp) v(outm) v(vctrl_p) v(vctrl_m)
.endc
.end
