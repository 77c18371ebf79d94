* supply noise bench, free-running clock path
* ----------------------------------------------------------------------
* supply_noise.sp   Clock path and bias with a sine on one supply
* ----------------------------------------------------------------------
* To run by hand, copy this deck into a signoff run folder that holds
* header.spice and cells.spice with every leaf cell, and give spice/vco.sp
* and spice/clock_path.sp their full paths. benches/supply_noise.py fills
* the .param lines below and the .nodeset.

* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include header.spice
.include cells.spice
.include vco.sp
.include clock_path.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param avdd_v      = 2.5
.param dvdd_v      = 1.2
.param band        = 37
.param nsel        = 2
.param common      = 1.55
.param vdiff       = 0
.param ripple_avdd = 0                 $ V peak on AVDD
.param ripple_dvdd = 0                 $ V peak on DVDD
.param ripple_f    = 1e6
.param ripple_t    = 40n               $ the sine starts here, at zero phase
.param div_release = 8n
.param maxstep     = 6.25p             $ 50 steps a cycle at 3.2 GHz
.param stop        = 60n

* supplies
vavdd    avdd    0  sin({avdd_v} {ripple_avdd} {ripple_f} {ripple_t})
vdvdd    dvdd    0  sin({dvdd_v} {ripple_dvdd} {ripple_f} {ripple_t})
vload    dload   0  {dvdd_v}

* Static codes follow DVDD, as the logic's outputs do, so a high bit
* carries the DVDD sine into its level shifter.
een      en      0  dvdd 0  1
eband5   band5   0  dvdd 0  {floor(band/32)}
eband4   band4   0  dvdd 0  {floor(band/16) - 2*floor(band/32)}
eband3   band3   0  dvdd 0  {floor(band/8) - 2*floor(band/16)}
eband2   band2   0  dvdd 0  {floor(band/4) - 2*floor(band/8)}
eband1   band1   0  dvdd 0  {floor(band/2) - 2*floor(band/4)}
eband0   band0   0  dvdd 0  {band - 2*floor(band/2)}
ensel1   nsel1   0  dvdd 0  {floor(nsel/2)}
ensel0   nsel0   0  dvdd 0  {nsel - 2*floor(nsel/2)}
vbypass  bypass  0  0
vdivrst  div_rst 0  pwl(0 {dvdd_v} {div_release} {dvdd_v} {div_release + 50p} 0)

* The control is held by ideal sources referred to ground, where the
* filter's capacitors return.
vctrlp   vctrl_p 0  {common + vdiff/2}
vctrlm   vctrl_m 0  {common - vdiff/2}

* ring start
ikick    xclock.xvco.n1_p 0 pulse(0 100u 10p 10p 10p 50p)

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xbias    avdd 0 en ib_vco ib_quad ib_div ib_cki ib_ckq ib_mc ib_fb ib_bleed
+        iz_pump vcm_ref vcal_lo vcal_hi bias_ptat
xclock   avdd 0 dvdd 0 vctrl_p vctrl_m band5 band4 band3 band2 band1 band0
+        bypass nsel1 nsel0 div_rst ib_vco ib_quad ib_div ib_cki ib_ckq
+        ib_mc ib_fb ck_i ck_q clk_mc fb 0 clock_path

* bleed and pump reference inputs, as in benches/bias.sp
xd_bleed ib_bleed ib_bleed avdd avdd sg13_hv_pmos w=8u  l=2u ng=2
xd_pump  iz_pump  iz_pump  avdd avdd sg13_hv_pmos w=20u l=1u ng=4

* phy clock inputs on their own clean supply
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

* logic input and the two pfd gates on fb
xlp_fb   out_fb  fb     dload dload sg13_lv_pmos w=1u   l=0.13u
xln_fb   out_fb  fb     0     0     sg13_lv_nmos w=0.5u l=0.13u
xlw_fb   fb      0      cparasitic c=10f
xlpa_fb  lda_fb  fb     dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
xlna_fb  lda_fb  fb     0     0     sg13_lv_nmos w=1.5u l=0.13u
xlpb_fb  ldb_fb  fb     dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
xlnb_fb  ldb_fb  fb     0     0     sg13_lv_nmos w=1.5u l=0.13u

* wire load between cells, as in pll_analog
xw_fb    fb       0  cparasitic c=10f
xw_vctp  vctrl_p  0  cparasitic c=10f
xw_vctm  vctrl_m  0  cparasitic c=10f
xw_cki   ck_i     0  cparasitic c=10f
xw_ckq   ck_q     0  cparasitic c=10f
xw_mc    clk_mc   0  cparasitic c=10f
xw_ibvco ib_vco   0  cparasitic c=10f
xw_ibqd  ib_quad  0  cparasitic c=10f
xw_ibdiv ib_div   0  cparasitic c=10f
xw_ibcki ib_cki   0  cparasitic c=10f
xw_ibckq ib_ckq   0  cparasitic c=10f
xw_ibmc  ib_mc    0  cparasitic c=10f
xw_ibfb  ib_fb    0  cparasitic c=10f
xw_ibbl  ib_bleed 0  cparasitic c=10f
xw_izp   iz_pump  0  cparasitic c=10f
xw_vcm   vcm_ref  0  cparasitic c=10f
xw_vcl   vcal_lo  0  cparasitic c=10f
xw_vch   vcal_hi  0  cparasitic c=10f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* benches/supply_noise.py fits the edge times of the ring output, ck_i
* and fb over whole ripple periods from the raw file. fb is timed at half
* of DVDD, where the pfd's gates switch, and ck_i at half of the phy's
* clean supply.
.save v(ck_i) v(fb) v(dvdd) v(xclock.vco_p) v(xclock.vco_m) i(vavdd) i(vdvdd)

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
* The script adds a .nodeset of the clock path from the loop bench's seed
* to the bias hints below, and tries KLU and the sparse solver in turn.
.option method=trap klu rshunt=1e12
.nodeset v(xbias.vbn)=0.745 v(xbias.vbp)=1.425 v(xbias.vbn2)=0.915
+        v(xbias.vbz)=1.4245 v(xbias.nz)=0.916 v(xbias.ca)=1.48 v(xbias.su)=0.03
.tran {maxstep} {stop} 0 {maxstep}

.control
run
write supply.raw
.endc
.end
