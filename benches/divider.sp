* quadrature divider and converters bench, driven by the oscillator
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
* Typical models for a hand run, with the kit's .spiceinit beside the deck.
* benches/divider_bench.py puts the corner's models and cells here instead.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5  dvdd=1.2
.include ../spice/vco_delay.sp
.include ../spice/vco_mixer.sp
.include ../spice/vco_band_dac.sp
.include ../spice/vco.sp
.include ../spice/div2_quad.sp
.include ../spice/div2.sp
.include ../spice/cml2cmos.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* Band and control near 3.2 GHz, the run's length and the bias core's
* sink currents at the corner come from benches/divider_bench.py. The
* converters' 28 MHz coupling settles within 15 ns at typical.
.param band=41  vdiff=0.04  settle=20n  cycles=64  ivco=20u  iquad=20u  idiv=20u  icki=20u  ickq=20u  imc=20u  ifb=20u
.param fclk=3.2g
.param period={1/fclk}
.csparam stop={settle + cycles*period}
.csparam step={period/40}

vavdd    avdd    0  {vdd}
vdvdd    dvdd    0  {dvdd}
vbyp     bypass  0  0

* band bits at DVDD levels
vb5      band5   0  {dvdd * floor(band / 32)}
vb4      band4   0  {dvdd * (floor(band / 16) - 2 * floor(band / 32))}
vb3      band3   0  {dvdd * (floor(band / 8) - 2 * floor(band / 16))}
vb2      band2   0  {dvdd * (floor(band / 4) - 2 * floor(band / 8))}
vb1      band1   0  {dvdd * (floor(band / 2) - 2 * floor(band / 4))}
vb0      band0   0  {dvdd * (band - 2 * floor(band / 2))}

* control held about vcm_ref through the filter's Rz and C2
vctp     ctl_p   0  {1.55 + vdiff / 2}
vctm     ctl_m   0  {1.55 - vdiff / 2}
rz_p     ctl_p   vctrl_p  3.6k
rz_m     ctl_m   vctrl_m  3.6k
cc2_p    vctrl_p 0  2.5p
cc2_m    vctrl_m 0  2.5p

* sinks of bias_ptat at its currents from a supply ramp at the corner
iref     ib_vco  0  {ivco}
iquad    ib_quad 0  {iquad}
idiv     ib_div  0  {idiv}
icki     ib_cki  0  {icki}
ickq     ib_ckq  0  {ickq}
imc      ib_mc   0  {imc}
ifb      ib_fb   0  {ifb}

* The operating point of some mismatch samples diverges at slow_hot unless
* the sink nodes start near the level of their pmos diodes.
.nodeset v(ib_quad)={vdd-1.2}  v(ib_div)={vdd-1.2}  v(ib_cki)={vdd-1.2}  v(ib_ckq)={vdd-1.2}
.nodeset v(ib_mc)={vdd-1.2}  v(ib_fb)={vdd-1.2}

* A 50 ps kick into the first ring cell starts the ring at once instead of
* from numerical noise at its balanced operating point.
ikick    xvco.n1_p  0  pulse(0 100u 10p 10p 10p 50p)

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* oscillator, dividers and converters as wired in clock_path
xvco     avdd 0 vctrl_p vctrl_m band5 band4 band3 band2 band1 band0 ib_vco vco_p vco_m
+        bypass vco
xquad    avdd 0 vco_p vco_m ib_quad i_p i_m q_p q_m div2_quad
xdiv     avdd 0 i_p i_m ib_div d4_p d4_m div2
xbuf_i   avdd 0 dvdd 0 i_p i_m ib_cki ck_i cml2cmos
xbuf_q   avdd 0 dvdd 0 q_p q_m ib_ckq ck_q cml2cmos
xbuf_mc  avdd 0 dvdd 0 d4_p d4_m ib_mc clk_mc cml2cmos
xbuf_fb  avdd 0 dvdd 0 d4_p d4_m ib_fb d4_cmos cml2cmos

* wire load between cells, 10 fF, and 30 fF at the converter outputs
xw_vcop  vco_p    0 cparasitic c=10f
xw_vcom  vco_m    0 cparasitic c=10f
xw_ip    i_p      0 cparasitic c=10f
xw_im    i_m      0 cparasitic c=10f
xw_qp    q_p      0 cparasitic c=10f
xw_qm    q_m      0 cparasitic c=10f
xw_d4p   d4_p     0 cparasitic c=10f
xw_d4m   d4_m     0 cparasitic c=10f
xw_d4c   d4_cmos  0 cparasitic c=10f
xw_cki   ck_i     0 cparasitic c=30f
xw_ckq   ck_q     0 cparasitic c=30f
xw_mc    clk_mc   0 cparasitic c=30f

* phy and memory controller clock inputs
xlp_cki  ld_cki  ck_i    dvdd dvdd sg13_lv_pmos w=4u   l=0.13u
xln_cki  ld_cki  ck_i    0    0    sg13_lv_nmos w=2u   l=0.13u
xlp_ckq  ld_ckq  ck_q    dvdd dvdd sg13_lv_pmos w=4u   l=0.13u
xln_ckq  ld_ckq  ck_q    0    0    sg13_lv_nmos w=2u   l=0.13u
xlp_mc   ld_mc   clk_mc  dvdd dvdd sg13_lv_pmos w=4u   l=0.13u
xln_mc   ld_mc   clk_mc  0    0    sg13_lv_nmos w=2u   l=0.13u

* TSPC clock input
xlp_fb   ld_fb   d4_cmos dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xln_fb   ld_fb   d4_cmos 0    0    sg13_lv_nmos w=1u   l=0.13u

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* benches/divider_bench.py takes the I/Q spacing and the duty cycles at
* ck_i and ck_q, at DVDD/2, the spacing at the CML outputs and the
* oscillator's duty at its differential crossing, from the raw file.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
* The transient from the metastable operating point of the latches and
* converters stalls at fast_cold with the default reltol of 1e-3.
.option method=trap klu rshunt=1e12 reltol=1e-4
.save v(vco_p) v(vco_m) v(i_p) v(i_m) v(q_p) v(q_m) v(ck_i) v(ck_q) v(clk_mc)
.control
tran $&step $&stop
write divider.raw
.endc
.end
