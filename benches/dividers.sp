* divider chain bench
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
* Typical models for a hand run, with the kit's .spiceinit beside the deck.
* benches/dividers.py puts the corner's models and cells here instead.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5  dvdd=1.2
.include ../spice/div2_quad.sp
.include ../spice/div2.sp
.include ../spice/cml2cmos.sp
.include ../spice/tspc_div678.sp
.include ../spice/half_div2.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param fclk=3.2g  iptat=20u
.param period={1/fclk}  edge={0.3*period}
.csparam stop={2n + 48*4*period}
.csparam step={period/40}

vavdd    avdd    0  {vdd}
vdvdd    dvdd    0  {dvdd}
* div_rst as the sequencer pulses it, which also fixes the TSPC's
* operating point, since its dynamic nodes float at DC
vrst     rst     0  pwl(0 {dvdd} 1n {dvdd} 1.05n 0)
vsel1_6  sel1_6  0  0
vsel0_6  sel0_6  0  0
vsel1_7  sel1_7  0  0
vsel0_7  sel0_7  0  {dvdd}
vsel1_8  sel1_8  0  {dvdd}
vsel0_8  sel0_8  0  0
vhalf    half    0  0

* ring levels inside the vco, AVDD high and 300 mV swing
vring_p  ring_p  0  pulse({vdd} {vdd-0.3} {period/2} {edge} {edge} {period/2-edge} {period})
vring_m  ring_m  0  pulse({vdd-0.3} {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* PTAT sinks of bias_ptat, 20 uA at 27 C
iquad    ib_quad 0  {iptat}
idiv     ib_div  0  {iptat}
icki     ib_cki  0  {iptat}
ickq     ib_ckq  0  {iptat}
imc      ib_mc   0  {iptat}
ifb6     ib_fb6  0  {iptat}
ifb7     ib_fb7  0  {iptat}
ifb8     ib_fb8  0  {iptat}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* The vco's own output stage, its 845 ohm loads and emitter followers,
* drives the chain from the ring levels.
rbo_p    ring_p  bo_p   845
rbo_m    ring_m  bo_m   845
xq_fp1   avdd bo_p vco_p 0 npn13G2 Nx=1
xq_fp2   avdd bo_p vco_p 0 npn13G2 Nx=1
xq_fp3   avdd bo_p vco_p 0 npn13G2 Nx=1
xq_fp4   avdd bo_p vco_p 0 npn13G2 Nx=1
xq_fm1   avdd bo_m vco_m 0 npn13G2 Nx=1
xq_fm2   avdd bo_m vco_m 0 npn13G2 Nx=1
xq_fm3   avdd bo_m vco_m 0 npn13G2 Nx=1
xq_fm4   avdd bo_m vco_m 0 npn13G2 Nx=1
xr_fp    vco_p 0 0 rppd w=2u l=25.2u
xr_fm    vco_m 0 0 rppd w=2u l=25.2u

* chain as wired in pll_analog
xquad    avdd 0 vco_p vco_m ib_quad i_p i_m q_p q_m div2_quad
xdiv     avdd 0 i_p i_m ib_div d4_p d4_m div2
xbuf_i   avdd 0 dvdd 0 i_p i_m ib_cki ck_i cml2cmos
xbuf_q   avdd 0 dvdd 0 q_p q_m ib_ckq ck_q cml2cmos
xbuf_mc  avdd 0 dvdd 0 d4_p d4_m ib_mc clk_mc cml2cmos

* One converter and divider for each ratio. d4 therefore carries two
* converter inputs more than in pll_analog, which only slows its edges.
xbuf_fb6 avdd 0 dvdd 0 d4_p d4_m ib_fb6 d4_cmos6 cml2cmos
xbuf_fb7 avdd 0 dvdd 0 d4_p d4_m ib_fb7 d4_cmos7 cml2cmos
xbuf_fb8 avdd 0 dvdd 0 d4_p d4_m ib_fb8 d4_cmos8 cml2cmos
xtspc6   dvdd 0 d4_cmos6 sel1_6 sel0_6 rst fbt6 tspc_div678
xtspc7   dvdd 0 d4_cmos7 sel1_7 sel0_7 rst fbt7 tspc_div678
xtspc8   dvdd 0 d4_cmos8 sel1_8 sel0_8 rst fbt8 tspc_div678
xhalf6   dvdd 0 fbt6 half fb6 half_div2
xhalf7   dvdd 0 fbt7 half fb7 half_div2
xhalf8   dvdd 0 fbt8 half fb8 half_div2

* phy and memory controller clock inputs
xlp_cki  ld_cki  ck_i   dvdd dvdd sg13_lv_pmos w=4u   l=0.13u
xln_cki  ld_cki  ck_i   0    0    sg13_lv_nmos w=2u   l=0.13u
xlp_ckq  ld_ckq  ck_q   dvdd dvdd sg13_lv_pmos w=4u   l=0.13u
xln_ckq  ld_ckq  ck_q   0    0    sg13_lv_nmos w=2u   l=0.13u
xlp_mc   ld_mc   clk_mc dvdd dvdd sg13_lv_pmos w=4u   l=0.13u
xln_mc   ld_mc   clk_mc 0    0    sg13_lv_nmos w=2u   l=0.13u

* pll_ctrl inputs on clk_mc and fb
xlp_cmc  lc_mc   clk_mc dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xln_cmc  lc_mc   clk_mc 0    0    sg13_lv_nmos w=0.5u l=0.13u
xlp_cf6  lc6     fb6    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xln_cf6  lc6     fb6    0    0    sg13_lv_nmos w=0.5u l=0.13u
xlp_cf7  lc7     fb7    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xln_cf7  lc7     fb7    0    0    sg13_lv_nmos w=0.5u l=0.13u
xlp_cf8  lc8     fb8    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xln_cf8  lc8     fb8    0    0    sg13_lv_nmos w=0.5u l=0.13u

* fb loads, the two gates of the pfd that fb drives
xlpa6    lda6    fb6    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna6    lda6    fb6    0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb6    ldb6    fb6    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb6    ldb6    fb6    0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa7    lda7    fb7    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna7    lda7    fb7    0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb7    ldb7    fb7    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb7    ldb7    fb7    0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa8    lda8    fb8    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna8    lda8    fb8    0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb8    ldb8    fb8    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb8    ldb8    fb8    0    0    sg13_lv_nmos w=1.5u l=0.13u

* wire load between cells, 10 fF, and 20 fF at the outputs
xw_bop   bo_p     0 cparasitic c=6f
xw_bom   bo_m     0 cparasitic c=6f
xw_vcop  vco_p    0 cparasitic c=15f
xw_vcom  vco_m    0 cparasitic c=15f
xw_ip    i_p      0 cparasitic c=10f
xw_im    i_m      0 cparasitic c=10f
xw_qp    q_p      0 cparasitic c=10f
xw_qm    q_m      0 cparasitic c=10f
xw_d4p   d4_p     0 cparasitic c=10f
xw_d4m   d4_m     0 cparasitic c=10f
xw_cki   ck_i     0 cparasitic c=30f
xw_ckq   ck_q     0 cparasitic c=30f
xw_mc    clk_mc   0 cparasitic c=30f
xw_d4c6  d4_cmos6 0 cparasitic c=10f
xw_d4c7  d4_cmos7 0 cparasitic c=10f
xw_d4c8  d4_cmos8 0 cparasitic c=10f
xw_fbt6  fbt6     0 cparasitic c=10f
xw_fbt7  fbt7     0 cparasitic c=10f
xw_fbt8  fbt8     0 cparasitic c=10f
xw_fb6   fb6      0 cparasitic c=14f
xw_fb7   fb7      0 cparasitic c=14f
xw_fb8   fb8      0 cparasitic c=14f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* benches/dividers.py counts the input edges in each output period and
* takes the least Vce of every switching transistor while it conducts,
* from the raw file.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap klu rshunt=1e12
.save v(vco_p) v(vco_m) v(i_p) v(i_m) v(q_p) v(q_m) v(d4_p) v(d4_m)
.save v(ck_i) v(ck_q) v(clk_mc) v(fb6) v(fb7) v(fb8)
.save v(xquad.lat_i_p) v(xquad.lat_i_m) v(xquad.lat_q_p) v(xquad.lat_q_m)
.save v(xquad.mst_track) v(xquad.mst_hold) v(xquad.mst_tail)
.save v(xquad.slv_track) v(xquad.slv_hold) v(xquad.slv_tail)
.save v(xdiv.lat_mst_p) v(xdiv.lat_mst_m) v(xdiv.lat_slv_p) v(xdiv.lat_slv_m)
.save v(xdiv.mst_track) v(xdiv.mst_hold) v(xdiv.mst_tail)
.save v(xdiv.slv_track) v(xdiv.slv_hold) v(xdiv.slv_tail)
.control
tran $&step $&stop
write dividers.raw
.endc
.end
