* ----------------------------------------------------------------------
* pll_analog.sp   Analog top level of the clock generator
* ----------------------------------------------------------------------
.subckt pll_analog avdd avss dvdd dvss refclk en
+ band5 band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 nsel1 nsel0
+ pre cal_lo cal_hi bypass pfd_rst div_rst
+ ck_i ck_q clk_mc ref fb vctrl_p vctrl_m

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
xbias     avdd avss en ib_vco ib_quad ib_div ib_cki ib_ckq ib_mc ib_fb ib_bleed
+         iz_pump vcm_ref vcal_lo vcal_hi bias_ptat

* ----------------------------------------------------------------------
* Reference path
* ----------------------------------------------------------------------
xrx       dvdd dvss refclk ref refclk_rx
xpfd      dvdd dvss ref fb pfd_rst up upb dn dnb pfd
xpump     avdd avss dvdd up upb dn dnb icp4 icp3 icp2 icp1 icp0 iz_pump
+         outp outm bypass chargepump
xfilter   avdd avss outp outm pre cal_lo cal_hi vcm_ref vcal_lo vcal_hi
+         ib_bleed vctrl_p vctrl_m loopfilter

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
xtspc     dvdd dvss d4_cmos nsel1 nsel0 div_rst fb tspc_div678

* ----------------------------------------------------------------------
* Wire load between cells, 10 fF a net
* ----------------------------------------------------------------------
xw_ref     ref      avss cparasitic c=10f
xw_fb      fb       avss cparasitic c=10f
xw_up      up       avss cparasitic c=10f
xw_upb     upb      avss cparasitic c=10f
xw_dn      dn       avss cparasitic c=10f
xw_dnb     dnb      avss cparasitic c=10f
xw_outp    outp     avss cparasitic c=10f
xw_outm    outm     avss cparasitic c=10f
xw_vctrlp  vctrl_p  avss cparasitic c=10f
xw_vctrlm  vctrl_m  avss cparasitic c=10f
xw_vcop    vco_p    avss cparasitic c=10f
xw_vcom    vco_m    avss cparasitic c=10f
xw_ip      i_p      avss cparasitic c=10f
xw_im      i_m      avss cparasitic c=10f
xw_qp      q_p      avss cparasitic c=10f
xw_qm      q_m      avss cparasitic c=10f
xw_d4p     d4_p     avss cparasitic c=10f
xw_d4m     d4_m     avss cparasitic c=10f
xw_d4c     d4_cmos  avss cparasitic c=10f
xw_cki     ck_i     avss cparasitic c=10f
xw_ckq     ck_q     avss cparasitic c=10f
xw_mc      clk_mc   avss cparasitic c=10f
xw_ibvco   ib_vco   avss cparasitic c=10f
xw_ibquad  ib_quad  avss cparasitic c=10f
xw_ibdiv   ib_div   avss cparasitic c=10f
xw_ibcki   ib_cki   avss cparasitic c=10f
xw_ibckq   ib_ckq   avss cparasitic c=10f
xw_ibmc    ib_mc    avss cparasitic c=10f
xw_ibfb    ib_fb    avss cparasitic c=10f
xw_ibbl    ib_bleed avss cparasitic c=10f
xw_izp     iz_pump  avss cparasitic c=10f
xw_vcm     vcm_ref  avss cparasitic c=10f
xw_vcl     vcal_lo  avss cparasitic c=10f
xw_vch     vcal_hi  avss cparasitic c=10f
.ends pll_analog
