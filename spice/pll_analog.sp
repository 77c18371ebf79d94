* ----------------------------------------------------------------------
* pll_analog.sp   Analog top level of the clock generator
* ----------------------------------------------------------------------
.subckt pll_analog avdd avss dvdd dvss refclk en
+ band5 band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 nsel1 nsel0
+ pre cal_lo cal_hi bypass pfd_rst div_rst half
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
* The pfd takes ref through the same halver as fb, so that the halver's
* delay cancels in both modes. pll_ctrl keeps the undivided ref.
xhalf_ref dvdd dvss ref half ref_pfd half_div2
xpfd      dvdd dvss ref_pfd fb pfd_rst up upb dn dnb pfd
xpump     avdd avss dvdd up upb dn dnb icp4 icp3 icp2 icp1 icp0 iz_pump
+         outp outm bypass chargepump
xfilter   avdd avss outp outm pre cal_lo cal_hi vcm_ref vcal_lo vcal_hi
+         ib_bleed vctrl_p vctrl_m half loopfilter

* ----------------------------------------------------------------------
* Oscillator, dividers and buffers
* ----------------------------------------------------------------------
* The settling run of the loop bench swaps this level for its fitted
* model by including a different clock_path.
xclock    avdd avss dvdd dvss vctrl_p vctrl_m band5 band4 band3 band2 band1 band0
+         bypass nsel1 nsel0 div_rst ib_vco ib_quad ib_div ib_cki ib_ckq
+         ib_mc ib_fb ck_i ck_q clk_mc fb half clock_path

* ----------------------------------------------------------------------
* Wire load between cells, 10 fF a net
* ----------------------------------------------------------------------
xw_ref     ref      avss cparasitic c=10f
xw_refpfd  ref_pfd  avss cparasitic c=10f
xw_fb      fb       avss cparasitic c=10f
xw_up      up       avss cparasitic c=10f
xw_upb     upb      avss cparasitic c=10f
xw_dn      dn       avss cparasitic c=10f
xw_dnb     dnb      avss cparasitic c=10f
xw_outp    outp     avss cparasitic c=10f
xw_outm    outm     avss cparasitic c=10f
xw_vctrlp  vctrl_p  avss cparasitic c=10f
xw_vctrlm  vctrl_m  avss cparasitic c=10f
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
