* pump current at every code
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include corner.sp
.include cells.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param start = 1.5u
.param slot  = 150n
.param vout  = 1.55
.param edge  = 5n

* Both supplies ramp from zero, which starts the delta-Vbe core at every
* corner without node hints.
vavdd   avdd    0  pwl(0 0 200n {vdd})
vdvdd   dvdd    0  pwl(0 0 200n {dvdd})
ven     en      0  pwl(0 0 200n {dvdd})
vbypass bypass  0  {dvdd}

* one code a slot, codes 0 to 31 with up held and then 31 to 0 with dn
* held. A swap of up and dn drives the dump nodes from rail to rail, so it
* happens once only, at code 31 where the DAC settles fastest, and code 31
* is held for one more slot after it.
vicp4   icp4    0  pwl(0 0 {start + 16*slot} 0 {start + 16*slot + edge} {dvdd}
+ {start + 49*slot} {dvdd} {start + 49*slot + edge} 0)
vicp3   icp3    0  pwl(0 0 {start + 8*slot} 0 {start + 8*slot + edge} {dvdd}
+ {start + 16*slot} {dvdd} {start + 16*slot + edge} 0 {start + 24*slot} 0
+ {start + 24*slot + edge} {dvdd} {start + 41*slot} {dvdd} {start + 41*slot + edge} 0
+ {start + 49*slot} 0 {start + 49*slot + edge} {dvdd} {start + 57*slot} {dvdd}
+ {start + 57*slot + edge} 0)
vicp2   icp2    0  pwl(0 0 {start + 4*slot} 0 {start + 4*slot + edge} {dvdd}
+ {start + 8*slot} {dvdd} {start + 8*slot + edge} 0 {start + 12*slot} 0
+ {start + 12*slot + edge} {dvdd} {start + 16*slot} {dvdd} {start + 16*slot + edge} 0
+ {start + 20*slot} 0 {start + 20*slot + edge} {dvdd} {start + 24*slot} {dvdd}
+ {start + 24*slot + edge} 0 {start + 28*slot} 0 {start + 28*slot + edge} {dvdd}
+ {start + 37*slot} {dvdd} {start + 37*slot + edge} 0 {start + 41*slot} 0
+ {start + 41*slot + edge} {dvdd} {start + 45*slot} {dvdd} {start + 45*slot + edge} 0
+ {start + 49*slot} 0 {start + 49*slot + edge} {dvdd} {start + 53*slot} {dvdd}
+ {start + 53*slot + edge} 0 {start + 57*slot} 0 {start + 57*slot + edge} {dvdd}
+ {start + 61*slot} {dvdd} {start + 61*slot + edge} 0)
vicp1   icp1    0  pwl(0 0 {start + 2*slot} 0 {start + 2*slot + edge} {dvdd}
+ {start + 4*slot} {dvdd} {start + 4*slot + edge} 0 {start + 6*slot} 0
+ {start + 6*slot + edge} {dvdd} {start + 8*slot} {dvdd} {start + 8*slot + edge} 0
+ {start + 10*slot} 0 {start + 10*slot + edge} {dvdd} {start + 12*slot} {dvdd}
+ {start + 12*slot + edge} 0 {start + 14*slot} 0 {start + 14*slot + edge} {dvdd}
+ {start + 16*slot} {dvdd} {start + 16*slot + edge} 0 {start + 18*slot} 0
+ {start + 18*slot + edge} {dvdd} {start + 20*slot} {dvdd} {start + 20*slot + edge} 0
+ {start + 22*slot} 0 {start + 22*slot + edge} {dvdd} {start + 24*slot} {dvdd}
+ {start + 24*slot + edge} 0 {start + 26*slot} 0 {start + 26*slot + edge} {dvdd}
+ {start + 28*slot} {dvdd} {start + 28*slot + edge} 0 {start + 30*slot} 0
+ {start + 30*slot + edge} {dvdd} {start + 35*slot} {dvdd} {start + 35*slot + edge} 0
+ {start + 37*slot} 0 {start + 37*slot + edge} {dvdd} {start + 39*slot} {dvdd}
+ {start + 39*slot + edge} 0 {start + 41*slot} 0 {start + 41*slot + edge} {dvdd}
+ {start + 43*slot} {dvdd} {start + 43*slot + edge} 0 {start + 45*slot} 0
+ {start + 45*slot + edge} {dvdd} {start + 47*slot} {dvdd} {start + 47*slot + edge} 0
+ {start + 49*slot} 0 {start + 49*slot + edge} {dvdd} {start + 51*slot} {dvdd}
+ {start + 51*slot + edge} 0 {start + 53*slot} 0 {start + 53*slot + edge} {dvdd}
+ {start + 55*slot} {dvdd} {start + 55*slot + edge} 0 {start + 57*slot} 0
+ {start + 57*slot + edge} {dvdd} {start + 59*slot} {dvdd} {start + 59*slot + edge} 0
+ {start + 61*slot} 0 {start + 61*slot + edge} {dvdd} {start + 63*slot} {dvdd}
+ {start + 63*slot + edge} 0)
vicp0   icp0    0  pwl(0 0 {start + 1*slot} 0 {start + 1*slot + edge} {dvdd}
+ {start + 2*slot} {dvdd} {start + 2*slot + edge} 0 {start + 3*slot} 0
+ {start + 3*slot + edge} {dvdd} {start + 4*slot} {dvdd} {start + 4*slot + edge} 0
+ {start + 5*slot} 0 {start + 5*slot + edge} {dvdd} {start + 6*slot} {dvdd}
+ {start + 6*slot + edge} 0 {start + 7*slot} 0 {start + 7*slot + edge} {dvdd}
+ {start + 8*slot} {dvdd} {start + 8*slot + edge} 0 {start + 9*slot} 0
+ {start + 9*slot + edge} {dvdd} {start + 10*slot} {dvdd} {start + 10*slot + edge} 0
+ {start + 11*slot} 0 {start + 11*slot + edge} {dvdd} {start + 12*slot} {dvdd}
+ {start + 12*slot + edge} 0 {start + 13*slot} 0 {start + 13*slot + edge} {dvdd}
+ {start + 14*slot} {dvdd} {start + 14*slot + edge} 0 {start + 15*slot} 0
+ {start + 15*slot + edge} {dvdd} {start + 16*slot} {dvdd} {start + 16*slot + edge} 0
+ {start + 17*slot} 0 {start + 17*slot + edge} {dvdd} {start + 18*slot} {dvdd}
+ {start + 18*slot + edge} 0 {start + 19*slot} 0 {start + 19*slot + edge} {dvdd}
+ {start + 20*slot} {dvdd} {start + 20*slot + edge} 0 {start + 21*slot} 0
+ {start + 21*slot + edge} {dvdd} {start + 22*slot} {dvdd} {start + 22*slot + edge} 0
+ {start + 23*slot} 0 {start + 23*slot + edge} {dvdd} {start + 24*slot} {dvdd}
+ {start + 24*slot + edge} 0 {start + 25*slot} 0 {start + 25*slot + edge} {dvdd}
+ {start + 26*slot} {dvdd} {start + 26*slot + edge} 0 {start + 27*slot} 0
+ {start + 27*slot + edge} {dvdd} {start + 28*slot} {dvdd} {start + 28*slot + edge} 0
+ {start + 29*slot} 0 {start + 29*slot + edge} {dvdd} {start + 30*slot} {dvdd}
+ {start + 30*slot + edge} 0 {start + 31*slot} 0 {start + 31*slot + edge} {dvdd}
+ {start + 34*slot} {dvdd} {start + 34*slot + edge} 0 {start + 35*slot} 0
+ {start + 35*slot + edge} {dvdd} {start + 36*slot} {dvdd} {start + 36*slot + edge} 0
+ {start + 37*slot} 0 {start + 37*slot + edge} {dvdd} {start + 38*slot} {dvdd}
+ {start + 38*slot + edge} 0 {start + 39*slot} 0 {start + 39*slot + edge} {dvdd}
+ {start + 40*slot} {dvdd} {start + 40*slot + edge} 0 {start + 41*slot} 0
+ {start + 41*slot + edge} {dvdd} {start + 42*slot} {dvdd} {start + 42*slot + edge} 0
+ {start + 43*slot} 0 {start + 43*slot + edge} {dvdd} {start + 44*slot} {dvdd}
+ {start + 44*slot + edge} 0 {start + 45*slot} 0 {start + 45*slot + edge} {dvdd}
+ {start + 46*slot} {dvdd} {start + 46*slot + edge} 0 {start + 47*slot} 0
+ {start + 47*slot + edge} {dvdd} {start + 48*slot} {dvdd} {start + 48*slot + edge} 0
+ {start + 49*slot} 0 {start + 49*slot + edge} {dvdd} {start + 50*slot} {dvdd}
+ {start + 50*slot + edge} 0 {start + 51*slot} 0 {start + 51*slot + edge} {dvdd}
+ {start + 52*slot} {dvdd} {start + 52*slot + edge} 0 {start + 53*slot} 0
+ {start + 53*slot + edge} {dvdd} {start + 54*slot} {dvdd} {start + 54*slot + edge} 0
+ {start + 55*slot} 0 {start + 55*slot + edge} {dvdd} {start + 56*slot} {dvdd}
+ {start + 56*slot + edge} 0 {start + 57*slot} 0 {start + 57*slot + edge} {dvdd}
+ {start + 58*slot} {dvdd} {start + 58*slot + edge} 0 {start + 59*slot} 0
+ {start + 59*slot + edge} {dvdd} {start + 60*slot} {dvdd} {start + 60*slot + edge} 0
+ {start + 61*slot} 0 {start + 61*slot + edge} {dvdd} {start + 62*slot} {dvdd}
+ {start + 62*slot + edge} 0 {start + 63*slot} 0 {start + 63*slot + edge} {dvdd}
+ {start + 64*slot} {dvdd} {start + 64*slot + edge} 0)
vup     up      0  pwl(0 {dvdd} {start + 32*slot} {dvdd} {start + 32*slot + edge} 0)
vupb    upb     0  pwl(0 0 {start + 32*slot} 0 {start + 32*slot + edge} {dvdd})
vdn     dn      0  pwl(0 0 {start + 32*slot} 0 {start + 32*slot + edge} {dvdd})
vdnb    dnb     0  pwl(0 {dvdd} {start + 32*slot} {dvdd} {start + 32*slot + edge} 0)

* outputs held at the control common mode
vop     outp    0  {vout}
vom     outm    0  {vout}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xbias   avdd 0 en ib_vco ib_quad ib_div ib_cki ib_ckq ib_mc ib_fb ib_bleed
+       iz_bias vcm_ref vcal_lo vcal_hi bias_ptat
viztc   iz_pump iz_bias 0
xpump   avdd 0 dvdd up upb dn dnb icp4 icp3 icp2 icp1 icp0 iz_pump outp outm
+       bypass chargepump

* sinks of the cells not in this bench
rl_vco  avdd ib_vco   50k
rl_quad avdd ib_quad  50k
rl_div  avdd ib_div   50k
rl_cki  avdd ib_cki   50k
rl_ckq  avdd ib_ckq   50k
rl_mc   avdd ib_mc    50k
rl_fb   avdd ib_fb    50k
rl_bl   avdd ib_bleed 50k
xw_izp  iz_pump 0 cparasitic c=10f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* code 21 at the end of its up and dn slots, and the bias cell's pump reference
.meas tran iztc  find i(viztc) at={start - 10n}
.meas tran iup21 find i(vop) at={start + 22*slot - 2n}
.meas tran idn21 find i(vop) at={start + 44*slot - 2n}

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=gear maxord=2 rshunt=1e9
.control
tran 1n 11.3u 0 1n
write pump_current.raw i(vop) i(vom) i(viztc)
.endc
.end
