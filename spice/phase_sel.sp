* ----------------------------------------------------------------------
* phase_sel.sp   VCO/4 phase selector for the half-integer ratio
* ----------------------------------------------------------------------
* div2's slave lags its master by one VCO period, so the phases in the
* order ph0, ph90, -ph0, -ph90 each lag the one before by one VCO period.
* The pointer (a, b) steps 00, 10, 11, 01 in that order, and each step
* moves the output to a later phase, which lengthens one output period
* by one VCO period. The tree gives x = b ? -ph90 : ph0,
* y = b ? -ph0 : ph90 and out = a ? y : x, so a step changes one select
* bit and one 2:1 stage.
*
* A step into a phase is safe from either edge of that phase for one VCO
* period, because the old phase then sits at the level the new one has
* just reached. Bit a only ever moves the output into ph90 or -ph90 and
* is retimed on ph90, and bit b into -ph0 or ph0 and is retimed on ph0.
*
* No bias port reaches the cell, so every tail and sink is an rppd
* resistor, as in div2's latches. The select and clock pairs stand below
* pairs whose bases sit at AVDD levels, which leaves too little room for
* a current source.
.subckt phase_sel avdd avss dvdd dvss half step ph0_p ph0_m ph90_p ph90_m out_p out_m

* ----------------------------------------------------------------------
* Step counter at DVDD
* ----------------------------------------------------------------------
* A Johnson pair clocked by step's rising edge, held at 00 while half is
* low. Only one bit moves a step, so each bit is retimed on its own.
xn_rst    rst    half   dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_rst    rst    half   dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xn_ckb    ckb    step   dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_ckb    ckb    step   dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xn_ck     ck     ckb    dvss   dvss  sg13_lv_nmos w=1u   l=0.13u ng=1
xp_ck     ck     ckb    dvdd   dvdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xflop_a   dvdd   dvss   cnt_bb ck    ckb    rst    cnt_a  cnt_ab  phase_sel_flop
xflop_b   dvdd   dvss   cnt_a  ck    ckb    rst    cnt_b  cnt_bb  phase_sel_flop

* ----------------------------------------------------------------------
* Level shift to AVDD
* ----------------------------------------------------------------------
* Each side pulls its node down through a divider, so the swing is a
* fixed fraction of AVDD whatever the nmos does. The bits change once a
* step, so slow edges are fine.
xr_la_p   avdd   la_p   avss   rppd  w=1u  l=30u                  $ 7.9 kohm, 0.4 V at 50 uA
xr_la_ps  la_p   la_pn  avss   rppd  w=1u  l=150u                 $ 39 kohm
xn_la_p   la_pn  cnt_ab avss   avss  sg13_hv_nmos w=1u l=0.45u ng=1
xr_la_m   avdd   la_m   avss   rppd  w=1u  l=30u
xr_la_ms  la_m   la_mn  avss   rppd  w=1u  l=150u
xn_la_m   la_mn  cnt_a  avss   avss  sg13_hv_nmos w=1u l=0.45u ng=1
xr_lb_p   avdd   lb_p   avss   rppd  w=1u  l=30u
xr_lb_ps  lb_p   lb_pn  avss   rppd  w=1u  l=150u
xn_lb_p   lb_pn  cnt_bb avss   avss  sg13_hv_nmos w=1u l=0.45u ng=1
xr_lb_m   avdd   lb_m   avss   rppd  w=1u  l=30u
xr_lb_ms  lb_m   lb_mn  avss   rppd  w=1u  l=150u
xn_lb_m   lb_mn  cnt_b  avss   avss  sg13_hv_nmos w=1u l=0.45u ng=1

* ----------------------------------------------------------------------
* Phase buffers
* ----------------------------------------------------------------------
* The 2:1 stages take their data at AVDD levels, one base a side on each
* buffer node in each stage, so ph0 and ph90 see equal loads.
xbuf_0    avdd   avss   ph0_p  ph0_m  b0_p   b0_m   phase_sel_buffer
xbuf_90   avdd   avss   ph90_p ph90_m b90_p  b90_m  phase_sel_buffer

* clock followers of the retiming flops
xq_c0_p   avdd   b0_p   c0_p   avss  npn13G2 Nx=1
xq_c0_m   avdd   b0_m   c0_m   avss  npn13G2 Nx=1
xq_c90_p  avdd   b90_p  c90_p  avss  npn13G2 Nx=1
xq_c90_m  avdd   b90_m  c90_m  avss  npn13G2 Nx=1
xr_c0_p   c0_p   avss   avss   rppd  w=1u  l=38u                  $ 10 kohm, 0.15 mA
xr_c0_m   c0_m   avss   avss   rppd  w=1u  l=38u
xr_c90_p  c90_p  avss   avss   rppd  w=1u  l=38u
xr_c90_m  c90_m  avss   avss   rppd  w=1u  l=38u

* ----------------------------------------------------------------------
* Retiming
* ----------------------------------------------------------------------
* Rising-edge flops, a on ph90 and b on ph0. The clock comes through the
* buffer and a follower, so a select edge reaches its 2:1 stage after
* the data edges that open the window.
xret_a    avdd   avss   la_p   la_m   c90_p  c90_m  a_p    a_m    phase_sel_retime
xret_b    avdd   avss   lb_p   lb_m   c0_p   c0_m   b_p    b_m    phase_sel_retime

* select followers
xq_sa_p   avdd   a_p    sa_p   avss  npn13G2 Nx=1
xq_sa_m   avdd   a_m    sa_m   avss  npn13G2 Nx=1
xq_sb_p   avdd   b_p    sb_p   avss  npn13G2 Nx=1
xq_sb_m   avdd   b_m    sb_m   avss  npn13G2 Nx=1
xr_sa_p   sa_p   avss   avss   rppd  w=1u  l=38u
xr_sa_m   sa_m   avss   avss   rppd  w=1u  l=38u
xr_sb_p   sb_p   avss   avss   rppd  w=1u  l=38u
xr_sb_m   sb_m   avss   avss   rppd  w=1u  l=38u

* ----------------------------------------------------------------------
* Selector tree
* ----------------------------------------------------------------------
xmux_x    avdd   avss   b0_p   b0_m   b90_m  b90_p  sb_m   sb_p   x_p    x_m    phase_sel_mux
xmux_y    avdd   avss   b90_p  b90_m  b0_m   b0_p   sb_m   sb_p   y_p    y_m    phase_sel_mux
xmux_o    avdd   avss   x_p    x_m    y_p    y_m    sa_m   sa_p   o_p    o_m    phase_sel_mux

* output followers to the converter, at div2's output levels
xq_out_p  avdd   o_p    out_p  avss  npn13G2 Nx=1
xq_out_m  avdd   o_m    out_m  avss  npn13G2 Nx=1
xr_out_p  out_p  avss   avss   rppd  w=1u  l=29u                  $ 7.6 kohm, 0.19 mA as div2's sinks
xr_out_m  out_m  avss   avss   rppd  w=1u  l=29u

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
xw_b0p    b0_p   avss   cparasitic c=6f
xw_b0m    b0_m   avss   cparasitic c=6f
xw_b90p   b90_p  avss   cparasitic c=6f
xw_b90m   b90_m  avss   cparasitic c=6f
xw_c0p    c0_p   avss   cparasitic c=4f
xw_c0m    c0_m   avss   cparasitic c=4f
xw_c90p   c90_p  avss   cparasitic c=4f
xw_c90m   c90_m  avss   cparasitic c=4f
xw_sap    sa_p   avss   cparasitic c=3f
xw_sam    sa_m   avss   cparasitic c=3f
xw_sbp    sb_p   avss   cparasitic c=4f
xw_sbm    sb_m   avss   cparasitic c=4f
xw_xp     x_p    avss   cparasitic c=3f
xw_xm     x_m    avss   cparasitic c=3f
xw_yp     y_p    avss   cparasitic c=3f
xw_ym     y_m    avss   cparasitic c=3f
xw_outp   out_p  avss   cparasitic c=2f
xw_outm   out_m  avss   cparasitic c=2f
xw_la_p   la_p   avss   cparasitic c=3f
xw_la_m   la_m   avss   cparasitic c=3f
xw_lb_p   lb_p   avss   cparasitic c=3f
xw_lb_m   lb_m   avss   cparasitic c=3f
.ends phase_sel

* ----------------------------------------------------------------------
* Phase buffer
* ----------------------------------------------------------------------
.subckt phase_sel_buffer avdd avss in_p in_m out_p out_m
xr_p      avdd   out_p  avss   rppd  w=1u  l=3.62u                $ 1 kohm, 300 mV swing at 0.3 mA
xr_m      avdd   out_m  avss   rppd  w=1u  l=3.62u
xq_p      out_m  in_p   tail   avss  npn13G2 Nx=1
xq_m      out_p  in_m   tail   avss  npn13G2 Nx=1
xr_tail   tail   avss   avss   rppd  w=1u  l=9.4u                 $ 2.5 kohm from the 0.75 V tail at typical
xw_tail   tail   avss   cparasitic c=3f
.ends phase_sel_buffer

* ----------------------------------------------------------------------
* 2:1 stage
* ----------------------------------------------------------------------
* out = sel ? in1 : in0, where sel_p and sel_m sit at follower levels.
.subckt phase_sel_mux avdd avss in0_p in0_m in1_p in1_m sel_m sel_p out_p out_m
xr_p      avdd   out_p  avss   rppd  w=1u  l=3.62u                $ 1 kohm, 300 mV swing at 0.3 mA
xr_m      avdd   out_m  avss   rppd  w=1u  l=3.62u
xq_0p     out_m  in0_p  br0    avss  npn13G2 Nx=1
xq_0m     out_p  in0_m  br0    avss  npn13G2 Nx=1
xq_1p     out_m  in1_p  br1    avss  npn13G2 Nx=1
xq_1m     out_p  in1_m  br1    avss  npn13G2 Nx=1
xq_s0     br0    sel_m  tail   avss  npn13G2 Nx=1
xq_s1     br1    sel_p  tail   avss  npn13G2 Nx=1
xr_tail   tail   avss   avss   rppd  w=1u  l=10.8u                $ 2.9 kohm, 0.3 mA from the 0.85 V tail at typical
xw_br0    br0    avss   cparasitic c=3f
xw_br1    br1    avss   cparasitic c=3f
xw_tail   tail   avss   cparasitic c=3f
xw_outp   out_p  avss   cparasitic c=4f
xw_outm   out_m  avss   cparasitic c=4f
.ends phase_sel_mux

* ----------------------------------------------------------------------
* Retiming flop
* ----------------------------------------------------------------------
* Master transparent while ck is low, slave while it is high.
.subckt phase_sel_retime avdd avss d_p d_m ck_p ck_m q_p q_m
xmst      avdd   avss   d_p    d_m    ck_m   ck_p   m_p    m_m    phase_sel_latch
xslv      avdd   avss   m_p    m_m    ck_p   ck_m   q_p    q_m    phase_sel_latch
.ends phase_sel_retime

.subckt phase_sel_latch avdd avss d_p d_m en_p en_m q_p q_m
xr_p      avdd   q_p    avss   rppd  w=1u  l=5.5u                 $ 1.5 kohm, 300 mV swing at 0.2 mA
xr_m      avdd   q_m    avss   rppd  w=1u  l=5.5u
xq_tp     q_m    d_p    track  avss  npn13G2 Nx=1
xq_tm     q_p    d_m    track  avss  npn13G2 Nx=1
xq_hp     q_m    q_p    hold   avss  npn13G2 Nx=1
xq_hm     q_p    q_m    hold   avss  npn13G2 Nx=1
xq_ep     track  en_p   tail   avss  npn13G2 Nx=1
xq_em     hold   en_m   tail   avss  npn13G2 Nx=1
xr_tail   tail   avss   avss   rppd  w=1u  l=16u                  $ 4.2 kohm, 0.2 mA from the 0.85 V tail at typical
xw_qp     q_p    avss   cparasitic c=4f
xw_qm     q_m    avss   cparasitic c=4f
xw_track  track  avss   cparasitic c=3f
xw_hold   hold   avss   cparasitic c=3f
xw_tail   tail   avss   cparasitic c=3f
.ends phase_sel_latch

* ----------------------------------------------------------------------
* Counter flop at DVDD
* ----------------------------------------------------------------------
* Transmission-gate master and slave. rst forces both NOR outputs low,
* so q is low without a clock edge.
.subckt phase_sel_flop dvdd dvss d ck ckb rst q qb
xn_t1     d      ckb    m1     dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_t1     d      ck     m1     dvdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xn_n1a    m2     m1     dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xn_n1b    m2     rst    dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_n1a    m2n    m1     dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xp_n1b    m2     rst    m2n    dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xn_f1     m1f    m2     dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_f1     m1f    m2     dvdd   dvdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xn_t2     m1f    ck     m1     dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_t2     m1f    ckb    m1     dvdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xn_t3     m2     ck     s1     dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_t3     m2     ckb    s1     dvdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xn_n2a    q      s1     dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xn_n2b    q      rst    dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_n2a    qn     s1     dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xp_n2b    q      rst    qn     dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xn_f2     qb     q      dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_f2     qb     q      dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xn_t4     qb     ckb    s1     dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_t4     qb     ck     s1     dvdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xw_m1     m1     dvss   cparasitic c=1f
xw_s1     s1     dvss   cparasitic c=1f
xw_q      q      dvss   cparasitic c=2f
xw_qb     qb     dvss   cparasitic c=2f
.ends phase_sel_flop
