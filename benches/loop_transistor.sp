* gendramclock loop, whole transistor deck from the preset
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
* kit corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=2.5
.param dvdd=1.2

* leaf cells
.include ../spice/bias_ptat.sp
.include ../spice/refclk_rx.sp
.include ../spice/pfd.sp
.include ../spice/chargepump.sp
.include ../spice/loopfilter.sp
.include ../spice/vco_delay.sp
.include ../spice/vco_mixer.sp
.include ../spice/vco_band_dac.sp
.include ../spice/div2_quad.sp
.include ../spice/div2.sp
.include ../spice/cml2cmos.sp
.include ../spice/tspc_div678.sp
.include ../spice/half_div2.sp

* levels above the cells
.include ../spice/vco.sp
.include ../spice/clock_path.sp
.include ../spice/pll_analog.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* preset and start, written by the bench script
.param band        = 39
.param icp         = 18
.param nsel        = 2
.param vctrl_p0    = 1.5265
.param vctrl_m0    = 1.5735
.param ref_delay   = 9.85n
.param pfd_release = 8.5n
.param div_release = 8n
.param ref_edge    = 250p              $ 200 ps from 10 to 90%
.param ref_period  = 10n
.param stop        = 115n
.param maxstep     = 6.25p             $ 50 steps a cycle at 3.2 GHz

* supplies
vavdd    avdd    0  {vdd}
vdvdd    dvdd    0  {dvdd}
vload    dload   0  {dvdd}

* reference through 50 ohm and the pad
vref     refsrc  0  pulse(0 {dvdd} {ref_delay} {ref_edge} {ref_edge} {ref_period/2 - ref_edge} {ref_period})
rref     refsrc  refclk 50
xpad     refclk  0  cparasitic c=200f

* static codes
ven      en      0  {dvdd}
vband5   band5   0  {dvdd*floor(band/32)}
vband4   band4   0  {dvdd*(floor(band/16) - 2*floor(band/32))}
vband3   band3   0  {dvdd*(floor(band/8) - 2*floor(band/16))}
vband2   band2   0  {dvdd*(floor(band/4) - 2*floor(band/8))}
vband1   band1   0  {dvdd*(floor(band/2) - 2*floor(band/4))}
vband0   band0   0  {dvdd*(band - 2*floor(band/2))}
vicp4    icp4    0  {dvdd*(floor(icp/16) - 2*floor(icp/32))}
vicp3    icp3    0  {dvdd*(floor(icp/8) - 2*floor(icp/16))}
vicp2    icp2    0  {dvdd*(floor(icp/4) - 2*floor(icp/8))}
vicp1    icp1    0  {dvdd*(floor(icp/2) - 2*floor(icp/4))}
vicp0    icp0    0  {dvdd*(icp - 2*floor(icp/2))}
vnsel1   nsel1   0  {dvdd*floor(nsel/2)}
vnsel0   nsel0   0  {dvdd*(nsel - 2*floor(nsel/2))}
vpre     pre     0  0
vcal_lo  cal_lo  0  0
vcal_hi  cal_hi  0  0
vbypass  bypass  0  0

* ring start
* A 50 ps kick into the first ring cell starts the ring at once, so that
* its phase at the divider release does not hang on numerical noise.
ikick    xpll.xclock.xvco.n1_p 0 pulse(0 100u 10p 10p 10p 50p)

* resets
* The dividers start once the ring has settled, and the PFD 2 ns before
* the first fb edge, so that the first pump pulse is the preset error.
vpfdrst  pfd_rst 0  pwl(0 {dvdd} {pfd_release} {dvdd} {pfd_release + 50p} 0)
vdivrst  div_rst 0  pwl(0 {dvdd} {div_release} {dvdd} {div_release + 50p} 0)

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xpll     avdd 0 dvdd 0 refclk en band5 band4 band3 band2 band1 band0
+        icp4 icp3 icp2 icp1 icp0 nsel1 nsel0 pre cal_lo cal_hi bypass
+        pfd_rst div_rst 0 ck_i ck_q clk_mc ref fb vctrl_p vctrl_m pll_analog

* phy clock inputs
xlp_cki  out_cki ck_i   dload dload sg13_lv_pmos w=4u l=0.13u
xln_cki  out_cki ck_i   0     0     sg13_lv_nmos w=2u l=0.13u
xlw_cki  ck_i    0      cparasitic c=20f
xlp_ckq  out_ckq ck_q   dload dload sg13_lv_pmos w=4u l=0.13u
xln_ckq  out_ckq ck_q   0     0     sg13_lv_nmos w=2u l=0.13u
xlw_ckq  ck_q    0      cparasitic c=20f

* memory controller clock input
xlp_mc   out_mc  clk_mc dload dload sg13_lv_pmos w=4u l=0.13u
xln_mc   out_mc  clk_mc 0     0     sg13_lv_nmos w=2u l=0.13u
xlw_mc   clk_mc  0      cparasitic c=20f

* logic inputs
xlp_ref  out_ref ref    dload dload sg13_lv_pmos w=1u l=0.13u
xln_ref  out_ref ref    0     0     sg13_lv_nmos w=0.5u l=0.13u
xlw_ref  ref     0      cparasitic c=10f
xlp_fb   out_fb  fb     dload dload sg13_lv_pmos w=1u l=0.13u
xln_fb   out_fb  fb     0     0     sg13_lv_nmos w=0.5u l=0.13u
xlw_fb   fb      0      cparasitic c=10f

.ic v(vctrl_p)={vctrl_p0} v(vctrl_m)={vctrl_m0}

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* The bench script takes edges, phase error, frequency and power from
* these waveforms.
.save v(xpll.ref_pfd) v(fb) v(xpll.xclock.vco_p) v(xpll.xclock.vco_m)
+     v(vctrl_p) v(vctrl_m) i(vavdd) i(vdvdd)

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
* The whole deck's operating point fails from these hints since the pump,
* filter and PFD repairs. The bench replaces them with an .ic of every node
* outside the clock path, taken from the end of a supply ramp of the
* settling deck, and a .nodeset of the clock path from its seed file. A
* 1 Tohm shunt on every node keeps the weak start-up legs solvable. At
* 1 Gohm the shunts on the ring's load gates pulled the filtered vg line
* 17 mV low and the ring ran 4 to 7% fast. The bench tries KLU first and falls
* back to the sparse solver when the operating point fails on KLU.
.option method=trap klu rshunt=1e12
.nodeset v(xpll.xbias.vbn)=0.745 v(xpll.xbias.vbp)=1.425 v(xpll.xbias.vbn2)=0.915
+        v(xpll.xbias.vbz)=1.4245 v(xpll.xbias.nz)=0.916 v(xpll.xbias.ca)=1.48
+        v(xpll.xbias.su)=0.03
.tran {maxstep} {stop} 0 {maxstep}

.control
run
write loop.raw
.endc
.end
