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
.param edge  = 1n

* Both supplies ramp from zero, which starts the delta-Vbe core at every
* corner without node hints.
vavdd   avdd    0  pwl(0 0 200n {vdd})
vdvdd   dvdd    0  pwl(0 0 200n {dvdd})
ven     en      0  pwl(0 0 200n {dvdd})
vbypass bypass  0  {dvdd}

* one code a slot, every code with up held and then every code with dn
* held. A swap of up and dn drives the dump nodes from rail to rail, so it
* happens once only.
vicp0   icp0    0  pulse(0 {dvdd} {start + 1*slot}  {edge} {edge} {1*slot - edge}  {2*slot})
vicp1   icp1    0  pulse(0 {dvdd} {start + 2*slot}  {edge} {edge} {2*slot - edge}  {4*slot})
vicp2   icp2    0  pulse(0 {dvdd} {start + 4*slot}  {edge} {edge} {4*slot - edge}  {8*slot})
vicp3   icp3    0  pulse(0 {dvdd} {start + 8*slot}  {edge} {edge} {8*slot - edge}  {16*slot})
vicp4   icp4    0  pulse(0 {dvdd} {start + 16*slot} {edge} {edge} {16*slot - edge} {32*slot})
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
.meas tran idn21 find i(vop) at={start + 54*slot - 2n}

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=gear maxord=2 rshunt=1e9
.control
tran 1n 11.1u 0 1n
write pump_current.raw i(vop) i(vom) i(viztc)
.endc
.end
