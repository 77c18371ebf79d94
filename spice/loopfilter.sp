* ----------------------------------------------------------------------
* loopfilter.sp   Differential loop filter with clamps and CM bleed
* ----------------------------------------------------------------------
.subckt loopfilter avdd avss outp outm pre cal_lo cal_hi vcm_ref vcal_lo
+ vcal_hi ibleed vctrl_p vctrl_m

* ----------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------
xr_zp     outp    c1p     avss         rppd w=2u l=27.6u                 $ Rz 3.6 kohm
xc_1pa    c1p     avss                 cap_cmim w=129.1u l=129.1u        $ C1 100 pF as four 25 pF plates
xc_1pb    c1p     avss                 cap_cmim w=129.1u l=129.1u
xc_1pc    c1p     avss                 cap_cmim w=129.1u l=129.1u
xc_1pd    c1p     avss                 cap_cmim w=129.1u l=129.1u
xc_2p     outp    avss                 cap_cmim w=40.8u l=40.8u          $ C2 2.5 pF
xr_vp     outp    vctrl_p avss         rppd w=2u l=1.4u                  $ 216 ohm, keeps vctrl_p a separate net

xr_zm     outm    c1m     avss         rppd w=2u l=27.6u
xc_1ma    c1m     avss                 cap_cmim w=129.1u l=129.1u
xc_1mb    c1m     avss                 cap_cmim w=129.1u l=129.1u
xc_1mc    c1m     avss                 cap_cmim w=129.1u l=129.1u
xc_1md    c1m     avss                 cap_cmim w=129.1u l=129.1u
xc_2m     outm    avss                 cap_cmim w=40.8u l=40.8u
xr_vm     outm    vctrl_m avss         rppd w=2u l=1.4u

* ----------------------------------------------------------------------
* Precharge and cal switches
* ----------------------------------------------------------------------
xls_pre   avdd avss pre    pre_h  pre_hb  loopfilter_shift
xls_lo    avdd avss cal_lo lo_h   lo_hb   loopfilter_shift
xls_hi    avdd avss cal_hi hi_h   hi_hb   loopfilter_shift

* Both ends of Rz are driven, so C1 charges through the switch and not
* through Rz. The C2 side needs only a small gate.
xsw_pre_p avdd avss outp c1p vcm_ref pre_h pre_hb loopfilter_switch_pair
xsw_pre_m avdd avss outm c1m vcm_ref pre_h pre_hb loopfilter_switch_pair
xsw_lo_p  avdd avss outp c1p vcal_lo lo_h  lo_hb  loopfilter_switch_pair
xsw_lo_m  avdd avss outm c1m vcal_hi lo_h  lo_hb  loopfilter_switch_pair
xsw_hi_p  avdd avss outp c1p vcal_hi hi_h  hi_hb  loopfilter_switch_pair
xsw_hi_m  avdd avss outm c1m vcal_lo hi_h  hi_hb  loopfilter_switch_pair

* ----------------------------------------------------------------------
* Clamp reference current
* ----------------------------------------------------------------------
* 1.8 uA = (vcal_hi - vcal_lo) / 138 kohm. xmp_cg and xmp_cr run at the
* same current, so the source of xmp_cg sits at vcal_lo.
xr_d      vcal_hi nd      avss         rhigh w=1u l=93u                  $ 138 kohm
xmp_cg    ni      gcg     nd     nd    sg13_hv_pmos w=4u  l=2u
xmp_cr    gcg     gcg     vcal_lo vcal_lo sg13_hv_pmos w=4u  l=2u
xmn_c     ni      ni      avss   avss  sg13_hv_nmos w=2u  l=4u  ng=2     $ 0.9 uA a finger
xmn_cr    gcg     ni      avss   avss  sg13_hv_nmos w=2u  l=4u  ng=2
xmn_cy    pc      ni      avss   avss  sg13_hv_nmos w=2u  l=4u  ng=2
xmp_c     pc      pc      avdd   avdd  sg13_hv_pmos w=2u  l=4u

* start-up of the self-biased loop, kicked from the CM amplifier
xmp_ks    ks      na      avdd   avdd  sg13_hv_pmos w=0.5u l=16u         $ about 0.3 uA of kick current
xmn_ks    ks      ni      avss   avss  sg13_hv_nmos w=2u  l=4u  ng=2     $ 1.8 uA holds ks low once running
xmn_kick  gcg     ks      avss   avss  sg13_hv_nmos w=0.5u l=4u

* ----------------------------------------------------------------------
* Clamps
* ----------------------------------------------------------------------
* Each threshold comes from a replica of its sense device at the same
* density, 0.9 uA at 1.9 V and at 1.2 V. Above about 1.5 uA a knee resistor
* hands the current to a gain device, so 220 uA costs only tens of mV.
xmp_u     su      pc      avdd   avdd  sg13_hv_pmos w=2u  l=4u           $ 1.8 uA
xr_u      su      vcal_hi avss         rhigh w=1u l=167u                 $ 1.8 x xr_d, 0.9 uA gives 225 mV
xmp_ru    gu      gu      su     su    sg13_hv_pmos w=4u  l=0.5u         $ replica of the upper sense device
xmn_ru    gu      ni      avss   avss  sg13_hv_nmos w=1u  l=4u           $ 0.9 uA

xmp_l     bl      pc      avdd   avdd  sg13_hv_pmos w=4u  l=4u  ng=2     $ 3.6 uA
xq_rla    bl      bl      vl     avss  npn13G2 Nx=1                      $ replica, four units at 3.6 uA
xq_rlb    bl      bl      vl     avss  npn13G2 Nx=1
xq_rlc    bl      bl      vl     avss  npn13G2 Nx=1
xq_rld    bl      bl      vl     avss  npn13G2 Nx=1
xr_l      vcal_lo vl      avss         rhigh w=1u l=167u
xmn_l     vl      ni      avss   avss  sg13_hv_nmos w=5u  l=4u  ng=5     $ 3.6 uA replica plus 0.9 uA in xr_l
xc_bl     bl      avss                 cap_cmim w=20u l=20u              $ 0.6 pF

* upper, p and m
* The sense PMOS feeds a 490 kohm knee, above which the npn sinks the
* pump current. The knee cap is the dominant pole of this local loop and
* the emitter resistor limits its gain, so it crosses below the C2 pole.
xmp_usp   bup     gu      outp   outp  sg13_hv_pmos w=4u  l=0.5u
xr_kup    bup     avss    avss         rhigh w=0.5u l=150u               $ 490 kohm knee, npn takes over near 1.5 uA
xc_bup    bup     avss                 cap_cmim w=36.5u l=36.5u          $ 2 pF
xq_up     outp    bup     eup    avss  npn13G2 Nx=1
xr_eup    eup     avss    avss         rppd w=2u l=7.6u                  $ 1 kohm
xmp_usm   bum     gu      outm   outm  sg13_hv_pmos w=4u  l=0.5u
xr_kum    bum     avss    avss         rhigh w=0.5u l=150u
xc_bum    bum     avss                 cap_cmim w=36.5u l=36.5u
xq_um     outm    bum     eum    avss  npn13G2 Nx=1
xr_eum    eum     avss    avss         rppd w=2u l=7.6u

* lower, p and m
* Mirror image of the upper clamp: the sense npn feeds a 680 kohm knee
* from avdd, above which a degenerated PMOS sources the pump current.
xq_lsp    xlp     bl      outp   avss  npn13G2 Nx=1                      $ 0.9 uA at 1.2 V, replica density
xr_klp    avdd    xlp     avss         rhigh w=0.5u l=210u               $ 680 kohm knee
xc_klp    xlp     avdd                 cap_cmim w=50u l=50u              $ 3.8 pF, dominant pole
xmp_lyp   outp    xlp     slp    avdd  sg13_hv_pmos w=50u l=0.5u ng=5
xr_lyp    avdd    slp     avss         rppd w=2u l=7.6u                  $ 1 kohm
xq_lsm    xlm     bl      outm   avss  npn13G2 Nx=1
xr_klm    avdd    xlm     avss         rhigh w=0.5u l=210u
xc_klm    xlm     avdd                 cap_cmim w=50u l=50u
xmp_lym   outm    xlm     slm    avdd  sg13_hv_pmos w=50u l=0.5u ng=5
xr_lym    avdd    slm     avss         rppd w=2u l=7.6u

* ----------------------------------------------------------------------
* Common-mode control
* ----------------------------------------------------------------------
* rhigh pair averages the two nodes, bridged by small caps so that the
* sense node adds no pole inside the CM loop.
xr_ap     vctrl_p avg     avss         rhigh w=0.5u l=926u               $ 3 Mohm, 80 nA at 0.5 V differential
xr_am     vctrl_m avg     avss         rhigh w=0.5u l=926u
xc_ap     vctrl_p avg                  cap_cmim w=10u l=10u              $ 0.15 pF
xc_am     vctrl_m avg                  cap_cmim w=10u l=10u

* OTA on the ibleed tail, integrating on xc_o
xmn_cm1   na      avg     ibleed avss  sg13_hv_nmos w=40u l=2u ng=4      $ weak inversion, long L for gain
xmn_cm2   vo      vcm_ref ibleed avss  sg13_hv_nmos w=40u l=2u ng=4
xmp_na    na      na      avdd   avdd  sg13_hv_pmos w=8u  l=4u  ng=2
xmp_no    vo      na      avdd   avdd  sg13_hv_pmos w=8u  l=4u  ng=2
xc_o      vo      avss                 cap_cmim w=31.6u l=31.6u          $ 1.5 pF, sets the CM crossover

* Matched bleeds. A fixed 1.8 uA source on each node lets the loop supply as
* well as sink. Degeneration keeps the two sinks equal while vdiff moves
* their drains apart.
xmp_sp    outp    pc      avdd   avdd  sg13_hv_pmos w=2u  l=4u           $ 1.8 uA
xmp_sm    outm    pc      avdd   avdd  sg13_hv_pmos w=2u  l=4u
xmn_bp    outp    vo      sbp    avss  sg13_hv_nmos w=4u  l=4u
xr_bp     sbp     avss    avss         rhigh w=1u l=36u                  $ 53 kohm
xmn_bm    outm    vo      sbm    avss  sg13_hv_nmos w=4u  l=4u
xr_bm     sbm     avss    avss         rhigh w=1u l=36u

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xw_avg       avg       avss cparasitic c=5f
xw_bl        bl        avss cparasitic c=12f
xw_bum       bum       avss cparasitic c=4f
xw_bup       bup       avss cparasitic c=4f
xw_c1m       c1m       avss cparasitic c=11f
xw_c1p       c1p       avss cparasitic c=11f
xw_cal_hi    cal_hi    avss cparasitic c=2f
xw_cal_lo    cal_lo    avss cparasitic c=2f
xw_eum       eum       avss cparasitic c=2f
xw_eup       eup       avss cparasitic c=2f
xw_gcg       gcg       avss cparasitic c=5f
xw_gu        gu        avss cparasitic c=5f
xw_hi_h      hi_h      avss cparasitic c=6f
xw_hi_hb     hi_hb     avss cparasitic c=8f
xw_ibleed    ibleed    avss cparasitic c=2f
xw_ks        ks        avss cparasitic c=3f
xw_lo_h      lo_h      avss cparasitic c=6f
xw_lo_hb     lo_hb     avss cparasitic c=8f
xw_na        na        avss cparasitic c=5f
xw_nd        nd        avss cparasitic c=3f
xw_ni        ni        avss cparasitic c=8f
xw_outm      outm      avss cparasitic c=16f
xw_outp      outp      avss cparasitic c=16f
xw_pc        pc        avss cparasitic c=7f
xw_pre       pre       avss cparasitic c=2f
xw_pre_h     pre_h     avss cparasitic c=6f
xw_pre_hb    pre_hb    avss cparasitic c=8f
xw_sbm       sbm       avss cparasitic c=2f
xw_sbp       sbp       avss cparasitic c=2f
xw_slm       slm       avss cparasitic c=2f
xw_slp       slp       avss cparasitic c=2f
xw_su        su        avss cparasitic c=4f
xw_vcal_hi   vcal_hi   avss cparasitic c=10f
xw_vcal_lo   vcal_lo   avss cparasitic c=11f
xw_vcm_ref   vcm_ref   avss cparasitic c=9f
xw_vctrl_m   vctrl_m   avss cparasitic c=3f
xw_vctrl_p   vctrl_p   avss cparasitic c=3f
xw_vl        vl        avss cparasitic c=6f
xw_vo        vo        avss cparasitic c=5f
xw_xlm       xlm       avss cparasitic c=4f
xw_xlp       xlp       avss cparasitic c=4f
.ends loopfilter

* ----------------------------------------------------------------------
* DVDD to AVDD level shift
* ----------------------------------------------------------------------
* No DVDD pin reaches the cell, so the input pulls down against a 1 uA
* long-channel load. Release is about 12 ns slower than assertion.
.subckt loopfilter_shift avdd avss in out_h out_hb
xmn_in    nl      in      avss   avss  sg13_hv_nmos w=2u   l=0.5u
xmp_ld    nl      avss    avdd   avdd  sg13_hv_pmos w=0.5u l=20u
xmp_i1    nh      nl      avdd   avdd  sg13_hv_pmos w=2u   l=0.5u
xmn_i1    nh      nl      avss   avss  sg13_hv_nmos w=1u   l=0.5u
xmp_i2    out_hb  nh      avdd   avdd  sg13_hv_pmos w=8u   l=0.5u        $ drives six PMOS switch gates
xmn_i2    out_hb  nh      avss   avss  sg13_hv_nmos w=4u   l=0.5u
xmp_i3    out_h   out_hb  avdd   avdd  sg13_hv_pmos w=8u   l=0.5u
xmn_i3    out_h   out_hb  avss   avss  sg13_hv_nmos w=4u   l=0.5u

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xw_nh        nh        avss cparasitic c=4f
xw_nl        nl        avss cparasitic c=4f
.ends loopfilter_shift

* ----------------------------------------------------------------------
* Switch pair onto one reference
* ----------------------------------------------------------------------
.subckt loopfilter_switch_pair avdd avss out c1 ref on onb
xmn_o     out     on      ref    avss  sg13_hv_nmos w=10u  l=0.45u       $ C2 side, 2.5 pF
xmp_o     out     onb     ref    avdd  sg13_hv_pmos w=10u  l=0.45u
xmn_c     c1      on      ref    avss  sg13_hv_nmos w=60u  l=0.45u ng=6  $ C1 side, about 250 ohm
xmp_c     c1      onb     ref    avdd  sg13_hv_pmos w=60u  l=0.45u ng=6
.ends loopfilter_switch_pair
