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
.param slot  = 120n
.param vout  = 1.55
.param edge  = 1n

* Both supplies ramp from zero, which starts the delta-Vbe core at every
* corner without node hints.
vavdd   avdd    0  pwl(0 0 200n {vdd})
vdvdd   dvdd    0  pwl(0 0 200n {dvdd})
ven     en      0  pwl(0 0 200n {dvdd})
vbypass bypass  0  {dvdd}

* one code a slot, up in the first half and dn in the second
vicp0   icp0    0  pulse(0 {dvdd} {start + 1*slot}  {edge} {edge} {1*slot - edge}  {2*slot})
vicp1   icp1    0  pulse(0 {dvdd} {start + 2*slot}  {edge} {edge} {2*slot - edge}  {4*slot})
vicp2   icp2    0  pulse(0 {dvdd} {start + 4*slot}  {edge} {edge} {4*slot - edge}  {8*slot})
vicp3   icp3    0  pulse(0 {dvdd} {start + 8*slot}  {edge} {edge} {8*slot - edge}  {16*slot})
vicp4   icp4    0  pulse(0 {dvdd} {start + 16*slot} {edge} {edge} {16*slot - edge} {32*slot})
vup     up      0  pulse(0 {dvdd} {start} {edge} {edge} {slot/2 - edge} {slot})
vupb    upb     0  pulse({dvdd} 0 {start} {edge} {edge} {slot/2 - edge} {slot})
vdn     dn      0  pulse(0 {dvdd} {start + slot/2} {edge} {edge} {slot/2 - edge} {slot})
vdnb    dnb     0  pulse({dvdd} 0 {start + slot/2} {edge} {edge} {slot/2 - edge} {slot})

* outputs held at the control common mode
vop     outp    0  {vout}
vom     outm    0  {vout}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xbias   avdd 0 en ib_vco ib_quad ib_div ib_cki ib_ckq ib_mc ib_fb ib_bleed
+       iz_pump vcm_ref vcal_lo vcal_hi bias_ptat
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
* code 21, end of its up and dn halves
.meas tran iup21 find i(vop) at={start + 21.5*slot - 2n}
.meas tran idn21 find i(vop) at={start + 22*slot - 2n}

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap rshunt=1e9
.control
tran 1n 5.34u 0 2n
write pump_current.raw i(vop) i(vom)
.endc
.end
