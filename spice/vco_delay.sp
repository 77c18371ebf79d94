* ----------------------------------------------------------------------
* vco_delay.sp   CML delay cell with replica-biased loads
* ----------------------------------------------------------------------
.subckt vco_delay avdd avss in_p in_m out_p out_m vg vt units=1

* A cell of several units keeps the swing and the current density of one
* unit, so only its charge per swing grows.

* loads
xm_p   out_p vg avdd avdd sg13_hv_pmos w={12u*units} l=0.45u ng={6*units}   $ 1.1 to 3.2 kohm a unit in triode, gate set by the replica
xm_m   out_m vg avdd avdd sg13_hv_pmos w={12u*units} l=0.45u ng={6*units}

* pair
xq_p   out_m in_p tail avss npn13G2 Nx={units}              $ 0.09 to 0.27 mA a unit
xq_m   out_p in_m tail avss npn13G2 Nx={units}

* tail
xq_t   tail vt deg avss npn13G2 Nx={2*units}                $ twice the Nx=1 master a unit, at equal current density
xr_t   deg avss avss rppd w={1u*units} l=2.6u               $ 740 ohm over units, 0.2 V at the top band

* wire load
xc_op  out_p avss cparasitic c=2f
xc_om  out_m avss cparasitic c=2f
xc_ip  in_p  avss cparasitic c=2f
xc_im  in_m  avss cparasitic c=2f
xc_tl  tail  avss cparasitic c=3f
xc_dg  deg   avss cparasitic c=2f
xc_vg  vg    avss cparasitic c=2f
xc_vt  vt    avss cparasitic c=2f
.ends vco_delay
