* quadrature divider range bench
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
* Typical models for a hand run, with the kit's .spiceinit beside the deck.
* benches/quad_bench.py puts the corner's models and cells here instead.
* The analog configuration supplies div2_quad alone, so the loads div2
* and cml2cmos then still come from these schematics.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5  dvdd=1.2
.include ../spice/div2_quad.sp
.include ../spice/div2.sp
.include ../spice/cml2cmos.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param fclk=6g  iptat=20u
.param period={1/fclk}  edge={0.3*period}
.csparam stop={48*period}
.csparam step={period/40}

vavdd    avdd    0  {vdd}
vdvdd    dvdd    0  {dvdd}

* ring levels inside the vco, AVDD high and 300 mV swing
vring_p  ring_p  0  pulse({vdd} {vdd-0.3} {period/2} {edge} {edge} {period/2-edge} {period})
vring_m  ring_m  0  pulse({vdd-0.3} {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* PTAT sinks of bias_ptat, 20 uA at 27 C
iquad    ib_quad 0  {iptat}
idiv     ib_div  0  {iptat}
icki     ib_cki  0  {iptat}
ickq     ib_ckq  0  {iptat}

* The operating point of some mismatch samples diverges at slow_hot unless
* the sink nodes start near the level of their pmos diodes.
.nodeset v(ib_quad)={vdd-1.2}  v(ib_div)={vdd-1.2}  v(ib_cki)={vdd-1.2}  v(ib_ckq)={vdd-1.2}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* The vco's own output stage, its 845 ohm loads and emitter followers,
* drives the divider from the ring levels.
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

* divider and its loads as wired in pll_analog
xquad    avdd 0 vco_p vco_m ib_quad i_p i_m q_p q_m div2_quad
xdiv     avdd 0 i_p i_m ib_div d4_p d4_m div2
xbuf_i   avdd 0 dvdd 0 i_p i_m ib_cki ck_i cml2cmos
xbuf_q   avdd 0 dvdd 0 q_p q_m ib_ckq ck_q cml2cmos

* wire load between cells, 10 fF, and 30 fF at the converter outputs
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

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* benches/quad_bench.py checks the division and the I/Q spacing at the
* CML outputs, from the raw file.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
* The transient from the metastable operating point of the latches and
* converters stalls at fast_cold with the default reltol of 1e-3.
.option method=trap klu rshunt=1e9 reltol=1e-4
.save v(vco_p) v(vco_m) v(i_p) v(i_m) v(q_p) v(q_m)
.control
tran $&step $&stop
write quad.raw
.endc
.end
