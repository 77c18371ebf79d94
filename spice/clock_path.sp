* ----------------------------------------------------------------------
* clock_path.sp   Oscillator, dividers and CML-to-CMOS buffers
* ----------------------------------------------------------------------
.subckt clock_path avdd avss dvdd dvss vctrl_p vctrl_m
+ band5 band4 band3 band2 band1 band0 bypass nsel1 nsel0 div_rst
+ ib_vco ib_quad ib_div ib_cki ib_ckq ib_mc ib_fb ck_i ck_q clk_mc fb half

* ----------------------------------------------------------------------
* Oscillator and dividers
* ----------------------------------------------------------------------
xvco      avdd avss vctrl_p vctrl_m band5 band4 band3 band2 band1 band0 ib_vco
+         vco_p vco_m bypass vco
xquad     avdd avss vco_p vco_m ib_quad i_p i_m q_p q_m div2_quad
xdiv      avdd avss i_p i_m ib_div d4_p d4_m div2

* ----------------------------------------------------------------------
* CML to CMOS
* ----------------------------------------------------------------------
xbuf_i    avdd avss dvdd dvss i_p i_m ib_cki ck_i cml2cmos
xbuf_q    avdd avss dvdd dvss q_p q_m ib_ckq ck_q cml2cmos
xbuf_mc   avdd avss dvdd dvss d4_p d4_m ib_mc clk_mc cml2cmos
xbuf_fb   avdd avss dvdd dvss d4_p d4_m ib_fb d4_cmos cml2cmos

* ----------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------
xtspc     dvdd dvss d4_cmos nsel1 nsel0 div_rst fb_tspc tspc_div678
xhalf_fb  dvdd dvss fb_tspc half fb half_div2

* ----------------------------------------------------------------------
* Wire load between cells, 10 fF a net
* ----------------------------------------------------------------------
xw_vcop    vco_p    avss cparasitic c=10f
xw_vcom    vco_m    avss cparasitic c=10f
xw_ip      i_p      avss cparasitic c=10f
xw_im      i_m      avss cparasitic c=10f
xw_qp      q_p      avss cparasitic c=10f
xw_qm      q_m      avss cparasitic c=10f
xw_d4p     d4_p     avss cparasitic c=10f
xw_d4m     d4_m     avss cparasitic c=10f
xw_d4c     d4_cmos  avss cparasitic c=10f
xw_fbt     fb_tspc  avss cparasitic c=10f

.ends clock_path
