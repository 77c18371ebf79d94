* phase selector bench
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
* Typical models for a hand run, with the kit's .spiceinit beside the deck.
* benches/phase_sel_bench.py puts the corner's models and cells here instead.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5  dvdd=1.2
.include ../spice/div2_quad.sp
.include ../spice/div2.sp
.include ../spice/phase_sel.sp
.include ../spice/cml2cmos.sp
.include ../spice/tspc_div678.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param fclk=3.25g  iptat=20u  steps=6
.param period={1/fclk}  edge={0.3*period}
* The converters' 28 MHz coupling settles within 15 ns at typical. half
* rises halfway through, and the first step comes once the coupling has
* settled. Each step is held for `steps` output periods.
.param settle=20n  hold={steps*4*period}
.param first={settle + 0.37*4*period}
.csparam stop={first + 4*hold}
.csparam step={period/40}

* The supplies ramp from zero and the run skips the operating point,
* which fails at slow_hot while div2's latches and the retiming flops sit
* balanced. Every source follows its supply.
vavdd    avdd    0  pwl(0 0 1n {vdd})
vdvdd    dvdd    0  pwl(0 0 1n {dvdd})

* ring levels inside the vco, AVDD high and 300 mV swing
vring_p  ring_p  avdd  pulse(0 -0.3 {period/2} {edge} {edge} {period/2-edge} {period})
vring_m  ring_m  avdd  pulse(-0.3 0 {period/2} {edge} {edge} {period/2-edge} {period})

* PTAT sinks of bias_ptat, 20 uA at 27 C
iquad    ib_quad 0  pwl(0 0 1n {iptat})
idiv     ib_div  0  pwl(0 0 1n {iptat})
icki     ib_cki  0  pwl(0 0 1n {iptat})
ickq     ib_ckq  0  pwl(0 0 1n {iptat})
imc      ib_mc   0  pwl(0 0 1n {iptat})
idum     ib_dum  0  pwl(0 0 1n {iptat})
ifb      ib_fb   0  pwl(0 0 1n {iptat})

* half and step from DVDD gates, four steps in all, and div_rst as the
* sequencer pulses it
vhalf_in half_in 0  pwl(0 0 1n {dvdd} {settle/2} {dvdd} {settle/2+100p} 0)
vstep_in step_in dvdd  pulse(0 {-dvdd} {first} 60p 60p {2*period} {hold})
vrst     rst     0  pwl(0 0 1n {dvdd} 2n {dvdd} 2.05n 0)
vsel1    sel1    dvdd  0
vsel0    sel0    0  0

xp_half  half    half_in dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xn_half  half    half_in 0    0    sg13_lv_nmos w=0.5u l=0.13u
xp_step  step    step_in dvdd dvdd sg13_lv_pmos w=2u   l=0.13u
xn_step  step    step_in 0    0    sg13_lv_nmos w=1u   l=0.13u

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* The vco's own output stage, its 845 ohm loads and emitter followers,
* drives the dividers from the ring levels.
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

* dividers and converters as wired for the half-integer ratio. d4 feeds
* clk_mc's converter and ph0, d4q feeds ph90 and a converter as dummy.
xquad    avdd 0 vco_p vco_m ib_quad i_p i_m q_p q_m div2_quad
xdiv     avdd 0 i_p i_m ib_div d4_p d4_m d4q_p d4q_m div2
xsel     avdd 0 dvdd 0 half step d4_p d4_m d4q_p d4q_m sel_p sel_m phase_sel
xbuf_i   avdd 0 dvdd 0 i_p i_m ib_cki ck_i cml2cmos
xbuf_q   avdd 0 dvdd 0 q_p q_m ib_ckq ck_q cml2cmos
xbuf_mc  avdd 0 dvdd 0 d4_p d4_m ib_mc clk_mc cml2cmos
xbuf_dum avdd 0 dvdd 0 d4q_p d4q_m ib_dum dum_cmos cml2cmos
xbuf_fb  avdd 0 dvdd 0 sel_p sel_m ib_fb d4_cmos cml2cmos
xtspc    dvdd 0 d4_cmos sel1 sel0 rst fb tspc_div678

* wire load between cells, 10 fF, and 30 fF at the clock outputs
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
xw_d4qp  d4q_p    0 cparasitic c=10f
xw_d4qm  d4q_m    0 cparasitic c=10f
xw_selp  sel_p    0 cparasitic c=10f
xw_selm  sel_m    0 cparasitic c=10f
xw_d4c   d4_cmos  0 cparasitic c=10f
xw_cki   ck_i     0 cparasitic c=30f
xw_ckq   ck_q     0 cparasitic c=30f
xw_mc    clk_mc   0 cparasitic c=30f
xw_fb    fb       0 cparasitic c=14f
xw_step  step     0 cparasitic c=10f
xw_half  half     0 cparasitic c=10f

* phy and memory controller clock inputs
xlp_cki  ld_cki  ck_i   dvdd dvdd sg13_lv_pmos w=4u   l=0.13u
xln_cki  ld_cki  ck_i   0    0    sg13_lv_nmos w=2u   l=0.13u
xlp_ckq  ld_ckq  ck_q   dvdd dvdd sg13_lv_pmos w=4u   l=0.13u
xln_ckq  ld_ckq  ck_q   0    0    sg13_lv_nmos w=2u   l=0.13u
xlp_mc   ld_mc   clk_mc dvdd dvdd sg13_lv_pmos w=4u   l=0.13u
xln_mc   ld_mc   clk_mc 0    0    sg13_lv_nmos w=2u   l=0.13u

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* benches/phase_sel_bench.py takes the delay each step adds at the
* selector's output crossing and counts short or partial pulses there and
* at the converter's output, from the raw file.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap klu rshunt=1e9 reltol=1e-4
.save v(vco_p) v(vco_m) v(d4_p) v(d4_m) v(d4q_p) v(d4q_m) v(sel_p) v(sel_m) v(d4_cmos) v(step) v(half)
.save v(xsel.a_p) v(xsel.a_m) v(xsel.b_p) v(xsel.b_m) v(xsel.x_p) v(xsel.x_m) v(xsel.y_p) v(xsel.y_m)
.control
tran $&step $&stop uic
write phase_sel.raw
.endc
.end
