* ----------------------------------------------------------------------
* div2_quad.sp   CML divide-by-2 with quadrature follower outputs
* ----------------------------------------------------------------------
.subckt div2_quad avdd avss clk_p clk_m iptat i_p i_m q_p q_m

* ----------------------------------------------------------------------
* Master latch (I)
* ----------------------------------------------------------------------
* loads
xr_mst_p    avdd      lat_i_p   avss  rppd     w=1u  l=2.38u   $ 680 ohm, 300 mV swing at 0.43 mA
xr_mst_m    avdd      lat_i_m   avss  rppd     w=1u  l=2.38u

* track pair, data from the inverted slave
xq_mst_tp   lat_i_m   lat_q_m   mst_track  avss  npn13G2  Nx=1   $ 0.4 mA, Nx=1 keeps the capacitance low
xq_mst_tm   lat_i_p   lat_q_p   mst_track  avss  npn13G2  Nx=1

* hold pair
xq_mst_hp   lat_i_m   lat_i_p   mst_hold   avss  npn13G2  Nx=1
xq_mst_hm   lat_i_p   lat_i_m   mst_hold   avss  npn13G2  Nx=1

* clock pair
* Each side is two Nx=1 devices, because the kit draws one emitter area
* for each instance whatever its Nx, and the pair's offset sets the I/Q spacing.
xq_mst_cp1  mst_track clk_p     mst_tail   avss  npn13G2  Nx=1   $ 0.2 mA each, two halve the offset variance
xq_mst_cp2  mst_track clk_p     mst_tail   avss  npn13G2  Nx=1
xq_mst_cm1  mst_hold  clk_m     mst_tail   avss  npn13G2  Nx=1
xq_mst_cm2  mst_hold  clk_m     mst_tail   avss  npn13G2  Nx=1

* tail
* An rppd tail, not a current source, because the follower-fed clock
* pair leaves only about 0.5 V here at 2.375 V and -40 C.
xr_mst_tail mst_tail  avss      avss  rppd     w=1u  l=7.3u    $ 1.95 kohm, 0.4 mA from the 0.78 V tail at typical

* ----------------------------------------------------------------------
* Slave latch (Q)
* ----------------------------------------------------------------------
* loads
xr_slv_p    avdd      lat_q_p   avss  rppd     w=1u  l=2.38u   $ 680 ohm, 300 mV swing at 0.43 mA
xr_slv_m    avdd      lat_q_m   avss  rppd     w=1u  l=2.38u

* track pair, data from the master
xq_slv_tp   lat_q_m   lat_i_p   slv_track  avss  npn13G2  Nx=1
xq_slv_tm   lat_q_p   lat_i_m   slv_track  avss  npn13G2  Nx=1

* hold pair
xq_slv_hp   lat_q_m   lat_q_p   slv_hold   avss  npn13G2  Nx=1
xq_slv_hm   lat_q_p   lat_q_m   slv_hold   avss  npn13G2  Nx=1

* clock pair
xq_slv_cp1  slv_track clk_m     slv_tail   avss  npn13G2  Nx=1   $ two a side, as in the master
xq_slv_cp2  slv_track clk_m     slv_tail   avss  npn13G2  Nx=1
xq_slv_cm1  slv_hold  clk_p     slv_tail   avss  npn13G2  Nx=1
xq_slv_cm2  slv_hold  clk_p     slv_tail   avss  npn13G2  Nx=1

* tail
xr_slv_tail slv_tail  avss      avss  rppd     w=1u  l=7.3u

* ----------------------------------------------------------------------
* Output followers
* ----------------------------------------------------------------------
* Two devices for each output, because each follower's own Vbe offset
* reaches the output crossing directly.
xq_fol_ip1  avdd      lat_i_p   i_p        avss  npn13G2  Nx=1   $ 0.1 mA each, two halve the offset variance
xq_fol_ip2  avdd      lat_i_p   i_p        avss  npn13G2  Nx=1
xq_fol_im1  avdd      lat_i_m   i_m        avss  npn13G2  Nx=1
xq_fol_im2  avdd      lat_i_m   i_m        avss  npn13G2  Nx=1
xq_fol_qp1  avdd      lat_q_p   q_p        avss  npn13G2  Nx=1
xq_fol_qp2  avdd      lat_q_p   q_p        avss  npn13G2  Nx=1
xq_fol_qm1  avdd      lat_q_m   q_m        avss  npn13G2  Nx=1
xq_fol_qm2  avdd      lat_q_m   q_m        avss  npn13G2  Nx=1

* ----------------------------------------------------------------------
* Follower bias
* ----------------------------------------------------------------------
* iptat diode and pmos mirror
xm_diode    iptat     iptat     avdd  avdd  sg13_hv_pmos  w=8u   l=2u  ng=2   $ 1.25 V of Vgs at 20 uA
xm_mirror   bias_ref  iptat     avdd  avdd  sg13_hv_pmos  w=16u  l=2u  ng=4   $ twice the diode, 40 uA

* npn reference
xq_ref      bias_ref  bias_ref  ref_emit   avss  npn13G2  Nx=1
xr_ref      ref_emit  avss      avss  rppd     w=1u  l=23.3u   $ 6.05 kohm, 40 uA sets 1:5 against 1 kohm

* sinks
xq_sink_ip  i_p       bias_ref  sink_ip    avss  npn13G2  Nx=1   $ 0.19 mA, 1:5 of the reference
xq_sink_im  i_m       bias_ref  sink_im    avss  npn13G2  Nx=1
xq_sink_qp  q_p       bias_ref  sink_qp    avss  npn13G2  Nx=1
xq_sink_qm  q_m       bias_ref  sink_qm    avss  npn13G2  Nx=1
xr_sink_ip  sink_ip   avss      avss  rppd     w=1u  l=3.62u   $ 1 kohm, 0.2 V of degeneration
xr_sink_im  sink_im   avss      avss  rppd     w=1u  l=3.62u
xr_sink_qp  sink_qp   avss      avss  rppd     w=1u  l=3.62u
xr_sink_qm  sink_qm   avss      avss  rppd     w=1u  l=3.62u

* ----------------------------------------------------------------------
* Dummy load on Q
* ----------------------------------------------------------------------
* The dummy copies the clock input of div2. Its collectors end in
* diode-connected npn pairs, which stand in for the emitters of div2's
* upper pairs at the same level (AVDD - Vbe) and impedance.
xq_dum_ap   dum_a_track  q_p    dum_a_tail avss  npn13G2  Nx=1
xq_dum_am   dum_a_hold   q_m    dum_a_tail avss  npn13G2  Nx=1
xr_dum_a    dum_a_tail   avss   avss  rppd     w=1u  l=11.8u   $ 3.1 kohm, equal to the div2 tail
xq_dum_bp   dum_b_hold   q_p    dum_b_tail avss  npn13G2  Nx=1
xq_dum_bm   dum_b_track  q_m    dum_b_tail avss  npn13G2  Nx=1
xr_dum_b    dum_b_tail   avss   avss  rppd     w=1u  l=11.8u

* upper pair stand-ins
xq_dum_at1  avdd      avdd      dum_a_track  avss  npn13G2  Nx=1
xq_dum_at2  avdd      avdd      dum_a_track  avss  npn13G2  Nx=1
xq_dum_ah1  avdd      avdd      dum_a_hold   avss  npn13G2  Nx=1
xq_dum_ah2  avdd      avdd      dum_a_hold   avss  npn13G2  Nx=1
xq_dum_bt1  avdd      avdd      dum_b_track  avss  npn13G2  Nx=1
xq_dum_bt2  avdd      avdd      dum_b_track  avss  npn13G2  Nx=1
xq_dum_bh1  avdd      avdd      dum_b_hold   avss  npn13G2  Nx=1
xq_dum_bh2  avdd      avdd      dum_b_hold   avss  npn13G2  Nx=1

.ends div2_quad
