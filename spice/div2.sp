* ----------------------------------------------------------------------
* div2.sp   CML divide-by-2 with follower outputs
* ----------------------------------------------------------------------
.subckt div2 avdd avss clk_p clk_m iptat out_p out_m

* ----------------------------------------------------------------------
* Master latch
* ----------------------------------------------------------------------
* loads
* rhigh, not rppd, because its -2300 ppm/K offsets the rise of the
* resistor tail's current at high supply and hot. The swing then stays at
* 0.32 V at 2.625 V and 105 C, against 0.39 V with rppd loads, and the
* conducting track pair keeps 0.4 V of Vce there.
xr_mst_p    avdd      lat_mst_p avss  rhigh    w=2u  l=1.33u   $ 1.02 kohm, 300 mV swing at 0.29 mA
xr_mst_m    avdd      lat_mst_m avss  rhigh    w=2u  l=1.33u

* track pair, data from the inverted slave
xq_mst_tp   lat_mst_m lat_slv_m mst_track  avss  npn13G2  Nx=1   $ 0.27 mA, divides a 3.25 GHz clock at fast_cold
xq_mst_tm   lat_mst_p lat_slv_p mst_track  avss  npn13G2  Nx=1

* hold pair
xq_mst_hp   lat_mst_m lat_mst_p mst_hold   avss  npn13G2  Nx=1
xq_mst_hm   lat_mst_p lat_mst_m mst_hold   avss  npn13G2  Nx=1

* clock pair
xq_mst_cp   mst_track clk_p     mst_tail   avss  npn13G2  Nx=1
xq_mst_cm   mst_hold  clk_m     mst_tail   avss  npn13G2  Nx=1

* tail
* An rppd tail, not a current source, because the follower-fed clock
* pair leaves only about 0.5 V here at 2.375 V and -40 C.
xr_mst_tail mst_tail  avss      avss  rppd     w=1u  l=11.8u   $ 3.1 kohm, 0.27 mA from the 0.85 V tail at typical

* ----------------------------------------------------------------------
* Slave latch
* ----------------------------------------------------------------------
* loads
xr_slv_p    avdd      lat_slv_p avss  rhigh    w=2u  l=1.33u
xr_slv_m    avdd      lat_slv_m avss  rhigh    w=2u  l=1.33u

* track pair, data from the master
xq_slv_tp   lat_slv_m lat_mst_p slv_track  avss  npn13G2  Nx=1
xq_slv_tm   lat_slv_p lat_mst_m slv_track  avss  npn13G2  Nx=1

* hold pair
xq_slv_hp   lat_slv_m lat_slv_p slv_hold   avss  npn13G2  Nx=1
xq_slv_hm   lat_slv_p lat_slv_m slv_hold   avss  npn13G2  Nx=1

* clock pair
xq_slv_cp   slv_track clk_m     slv_tail   avss  npn13G2  Nx=1
xq_slv_cm   slv_hold  clk_p     slv_tail   avss  npn13G2  Nx=1

* tail
xr_slv_tail slv_tail  avss      avss  rppd     w=1u  l=11.8u

* ----------------------------------------------------------------------
* Output followers
* ----------------------------------------------------------------------
xq_fol_p    avdd      lat_mst_p out_p      avss  npn13G2  Nx=1
xq_fol_m    avdd      lat_mst_m out_m      avss  npn13G2  Nx=1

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
xq_sink_p   out_p     bias_ref  sink_p     avss  npn13G2  Nx=1   $ 0.19 mA, 1:5 of the reference
xq_sink_m   out_m     bias_ref  sink_m     avss  npn13G2  Nx=1
xr_sink_p   sink_p    avss      avss  rppd     w=1u  l=3.62u   $ 1 kohm, 0.2 V of degeneration
xr_sink_m   sink_m    avss      avss  rppd     w=1u  l=3.62u

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
xc_lat_mst_p      lat_mst_p    avss  cparasitic  c=6f
xc_lat_mst_m      lat_mst_m    avss  cparasitic  c=6f
xc_lat_slv_m      lat_slv_m    avss  cparasitic  c=5f
xc_mst_track      mst_track    avss  cparasitic  c=3f
xc_lat_slv_p      lat_slv_p    avss  cparasitic  c=5f
xc_mst_hold       mst_hold     avss  cparasitic  c=3f
xc_clk_p          clk_p        avss  cparasitic  c=2f
xc_mst_tail       mst_tail     avss  cparasitic  c=3f
xc_clk_m          clk_m        avss  cparasitic  c=2f
xc_slv_track      slv_track    avss  cparasitic  c=3f
xc_slv_hold       slv_hold     avss  cparasitic  c=3f
xc_slv_tail       slv_tail     avss  cparasitic  c=3f
xc_out_p          out_p        avss  cparasitic  c=2f
xc_out_m          out_m        avss  cparasitic  c=2f
xc_iptat          iptat        avss  cparasitic  c=3f
xc_bias_ref       bias_ref     avss  cparasitic  c=5f
xc_ref_emit       ref_emit     avss  cparasitic  c=2f
xc_sink_p         sink_p       avss  cparasitic  c=2f
xc_sink_m         sink_m       avss  cparasitic  c=2f
.ends div2
