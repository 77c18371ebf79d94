* ----------------------------------------------------------------------
* clock_path_behav.sp   Fitted stand-in for the clock_path level
* ----------------------------------------------------------------------
* Same name and ports as spice/clock_path.sp, so that a deck includes
* one or the other. The fitted values come from global parameters that
* the settling deck sets: vco_f0, vco_k1, vco_k2, vco_kcm, vco_cm0, div_td
* and div_tr. It models integer mode only: half is left open, and fb
* divides the fitted phase by N whatever its level.
.subckt clock_path avdd avss dvdd dvss vctrl_p vctrl_m
+ band5 band4 band3 band2 band1 band0 bypass nsel1 nsel0 div_rst
+ ib_vco ib_quad ib_div ib_cki ib_ckq ib_mc ib_fb ck_i ck_q clk_mc fb half

* oscillator at the chosen band
* step = 0 and f0 at the band's own frequency, so the band pins only
* load the code sources.
xvco      avdd avss vctrl_p vctrl_m band5 band4 band3 band2 band1 band0 ib_vco
+         vco_p vco_m bypass phase vco_behav_phase
+         f0={vco_f0} step=0 k1={vco_k1} k2={vco_k2} kcm={vco_kcm} cm0={vco_cm0}

* divide by N
* The fb edge rate is fitted too, because the PFD's delay grows with its
* input's transition time, about 35 ps from a 40 to a 150 ps edge.
xdiv      dvdd dvss phase nsel1 nsel0 div_rst fb divider_behav td={div_td} tr={div_tr}

* bias sinks of the modelled cells
rl_quad   avdd ib_quad 50k                $ 20 uA at a 1 V drop
rl_div    avdd ib_div  50k
rl_cki    avdd ib_cki  50k
rl_ckq    avdd ib_ckq  50k
rl_mc     avdd ib_mc   50k
rl_fb     avdd ib_fb   50k

* unmodelled outputs, held low
rck_i     ck_i   dvss  1meg
rck_q     ck_q   dvss  1meg
rclk_mc   clk_mc dvss  1meg
.ends clock_path
