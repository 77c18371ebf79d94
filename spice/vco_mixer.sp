* ----------------------------------------------------------------------
* vco_mixer.sp   Interpolating mixer with translinear weight
* ----------------------------------------------------------------------
.subckt vco_mixer avdd avss s_p s_m l_p l_m out_p out_m vctrl_p vctrl_m vg vt units=1

* Units scale every device, the weight network too. The weight is a
* current ratio, but the diodes' shot noise reaches the output through the
* split pair's transconductance, which grows with the tail.

* loads
xm_p   out_p vg avdd avdd sg13_hv_pmos w={12u*units} l=0.45u ng={6*units}   $ as vco_delay, total current equals one delay tail of equal units
xm_m   out_m vg avdd avdd sg13_hv_pmos w={12u*units} l=0.45u ng={6*units}

* short-path pair
xq_sp  out_m s_p ts avss npn13G2 Nx={units}
xq_sm  out_p s_m ts avss npn13G2 Nx={units}

* long-path pair
xq_lp  out_m l_p tl avss npn13G2 Nx={units}
xq_lm  out_p l_m tl avss npn13G2 Nx={units}

* weight split
* The split pair copies the ratio of the two diode currents, so the weight
* does not move with the band current.
xq_ws  ts wb tail avss npn13G2 Nx={units}
xq_wl  tl wa tail avss npn13G2 Nx={units}

* tail
xq_t   tail vt deg avss npn13G2 Nx={2*units}
xr_t   deg avss avss rppd w={1u*units} l=2.6u               $ 740 ohm over units, as in vco_delay

* weight diodes
* The fixed shares hold the weight near 0.7, where the frequency is most
* nearly linear in the weight, and keep it between 0.6 and 0.8 at the clamps.
xq_da  avdd avdd wa avss npn13G2 Nx={units}
xq_db  avdd avdd wb avss npn13G2 Nx={units}
xr_da  wa avss avss rppd w={0.5u*units} l=56u                 $ 29 kohm over units, 60 uA a unit
xr_db  wb avss avss rppd w={0.5u*units} l=170.6u              $ 88 kohm over units, 20 uA a unit

* steering pair
xq_cp  wa vctrl_p ep avss npn13G2 Nx={units}
xq_cm  wb vctrl_m em avss npn13G2 Nx={units}
xr_tp  ep avss avss rppd w={0.5u*units} l=155.4u              $ 80 kohm over units, 10 uA a side a unit
xr_tm  em avss avss rppd w={0.5u*units} l=155.4u
xr_dg  ep em   avss rppd w={0.5u*units} l=705u                $ 363 kohm over units, carries nothing at balance, sets the chord against the stronger shared path, centred in the 12 to 15 %/V window over bands and corners

* wire load
xc_op  out_p avss cparasitic c=3f
xc_om  out_m avss cparasitic c=3f
xc_sp  s_p   avss cparasitic c=2f
xc_sm  s_m   avss cparasitic c=2f
xc_lp  l_p   avss cparasitic c=2f
xc_lm  l_m   avss cparasitic c=2f
xc_ts  ts    avss cparasitic c=3f
xc_tl  tl    avss cparasitic c=3f
xc_tn  tail  avss cparasitic c=3f
xc_dg  deg   avss cparasitic c=2f
xc_wa  wa    avss cparasitic c=4f
xc_wb  wb    avss cparasitic c=4f
xc_ep  ep    avss cparasitic c=3f
xc_em  em    avss cparasitic c=3f
xc_cp  vctrl_p avss cparasitic c=2f
xc_cm  vctrl_m avss cparasitic c=2f
xc_vg  vg    avss cparasitic c=2f
xc_vt  vt    avss cparasitic c=2f
.ends vco_mixer
