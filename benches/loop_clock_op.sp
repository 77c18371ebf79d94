* gendramclock loop, clock path operating point on the corner's own bias
* ----------------------------------------------------------------------
* loop_clock_op.sp   Clock path alone, seed for the transistor run
* ----------------------------------------------------------------------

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
.include ../spice/vco_delay.sp
.include ../spice/vco_mixer.sp
.include ../spice/div2_quad.sp
.include ../spice/div2.sp
.include ../spice/cml2cmos.sp
.include ../spice/tspc_div678.sp

* level above the cells
.include ../spice/vco.sp
.include ../spice/clock_path.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* preset and bias, written by the bench script
.param band        = 39
.param nsel        = 2
.param vctrl_p0    = 1.5265
.param vctrl_m0    = 1.5735
.param i_vco       = 20u
.param i_quad      = 20u
.param i_div       = 20u
.param i_cki       = 20u
.param i_ckq       = 20u
.param i_mc        = 20u
.param i_fb        = 20u

* supplies
vavdd    avdd    0  {vdd}
vdvdd    dvdd    0  {dvdd}
vload    dload   0  {dvdd}

* control at the preset
vctp     vctrl_p 0  {vctrl_p0}
vctm     vctrl_m 0  {vctrl_m0}

* static codes, dividers in reset as at the transistor run's start
vband5   band5   0  {dvdd*floor(band/32)}
vband4   band4   0  {dvdd*(floor(band/16) - 2*floor(band/32))}
vband3   band3   0  {dvdd*(floor(band/8) - 2*floor(band/16))}
vband2   band2   0  {dvdd*(floor(band/4) - 2*floor(band/8))}
vband1   band1   0  {dvdd*(floor(band/2) - 2*floor(band/4))}
vband0   band0   0  {dvdd*(band - 2*floor(band/2))}
vnsel1   nsel1   0  {dvdd*floor(nsel/2)}
vnsel0   nsel0   0  {dvdd*(nsel - 2*floor(nsel/2))}
vbypass  bypass  0  0
vdivrst  div_rst 0  {dvdd}

* bias sinks
* The sinks are the bias core's own currents at this corner, from a
* supply ramp of bias_ptat alone, because the core's operating point is
* not found without hints.
ib_vco   ib_vco  0  {i_vco}
ib_quad  ib_quad 0  {i_quad}
ib_div   ib_div  0  {i_div}
ib_cki   ib_cki  0  {i_cki}
ib_ckq   ib_ckq  0  {i_ckq}
ib_mc    ib_mc   0  {i_mc}
ib_fb    ib_fb   0  {i_fb}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xclock   avdd 0 dvdd 0 vctrl_p vctrl_m band5 band4 band3 band2 band1 band0
+        bypass nsel1 nsel0 div_rst ib_vco ib_quad ib_div ib_cki ib_ckq
+        ib_mc ib_fb ck_i ck_q clk_mc fb clock_path

* phy clock inputs
xlp_cki  out_cki ck_i   dload dload sg13_lv_pmos w=4u l=0.13u
xln_cki  out_cki ck_i   0     0     sg13_lv_nmos w=2u l=0.13u
xlp_ckq  out_ckq ck_q   dload dload sg13_lv_pmos w=4u l=0.13u
xln_ckq  out_ckq ck_q   0     0     sg13_lv_nmos w=2u l=0.13u

* memory controller clock input
xlp_mc   out_mc  clk_mc dload dload sg13_lv_pmos w=4u l=0.13u
xln_mc   out_mc  clk_mc 0     0     sg13_lv_nmos w=2u l=0.13u

* logic input
xlp_fb   out_fb  fb     dload dload sg13_lv_pmos w=1u l=0.13u
xln_fb   out_fb  fb     0     0     sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* The bench script reads every node of the operating point from the
* print in clock_op.txt.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
* The ring and quadrature divider are seeded from their own operating
* points at this corner and band, which the bench script writes here.
.option method=trap klu
.nodeset v(xclock.vco_p)=1.5 v(xclock.vco_m)=1.5

.control
op
print all > clock_op.txt
.endc
.end
