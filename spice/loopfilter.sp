* ----------------------------------------------------------------------
* loopfilter.sp   Differential loop filter with clamps and CM bleed
* ----------------------------------------------------------------------
.subckt loopfilter avdd avss outp outm pre cal_lo cal_hi vcm_ref vcal_lo
+ vcal_hi ibleed vctrl_p vctrl_m half

* ----------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------
xr_zp     outp    rzp     avss         rppd w=2u l=27.6u                 $ Rz 3.6 kohm
xhs_p     avdd avss rzp c1p half_h half_hb loopfilter_half_segment
xc_1pa    c1p     avss                 cap_cmim w=129.1u l=129.1u        $ C1 100 pF as four 25 pF plates
xc_1pb    c1p     avss                 cap_cmim w=129.1u l=129.1u
xc_1pc    c1p     avss                 cap_cmim w=129.1u l=129.1u
xc_1pd    c1p     avss                 cap_cmim w=129.1u l=129.1u
xc_2p     outp    avss                 cap_cmim w=40.8u l=40.8u          $ C2 2.5 pF
xr_vp     outp    vctrl_p avss         rppd w=2u l=1.4u                  $ 216 ohm, keeps vctrl_p a separate net

xr_zm     outm    rzm     avss         rppd w=2u l=27.6u
xhs_m     avdd avss rzm c1m half_h half_hb loopfilter_half_segment
xc_1ma    c1m     avss                 cap_cmim w=129.1u l=129.1u
xc_1mb    c1m     avss                 cap_cmim w=129.1u l=129.1u
xc_1mc    c1m     avss                 cap_cmim w=129.1u l=129.1u
xc_1md    c1m     avss                 cap_cmim w=129.1u l=129.1u
xc_2m     outm    avss                 cap_cmim w=40.8u l=40.8u
xr_vm     outm    vctrl_m avss         rppd w=2u l=1.4u

* The segment sits between Rz and C1, so that the switch's capacitance
* adds to C1 and leaves C2 and the upper pole alone.
xls_half  avdd avss half   half_h half_hb loopfilter_shift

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
* Clamps
* ----------------------------------------------------------------------
* Each node has a comparator clamp at 1.9 V and at 1.2 V. Inside the range
* only comparator gates and cut-off devices touch the node, so the clamps
* leak picoamperes where a passive knee would leak microamperes.
xcb       avdd avss vcal_hi vcal_lo ni pc vhi vlo na loopfilter_clamp_bias
xcl_p     avdd avss outp ni vhi vlo loopfilter_clamp
xcl_m     avdd avss outm ni vhi vlo loopfilter_clamp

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
xw_half      half      avss cparasitic c=2f
xw_half_h    half_h    avss cparasitic c=5f
xw_half_hb   half_hb   avss cparasitic c=5f
xw_c1m       c1m       avss cparasitic c=5f
xw_c1p       c1p       avss cparasitic c=5f
xw_cal_hi    cal_hi    avss cparasitic c=2f
xw_cal_lo    cal_lo    avss cparasitic c=2f
xw_hi_h      hi_h      avss cparasitic c=2f
xw_hi_hb     hi_hb     avss cparasitic c=2f
xw_ibleed    ibleed    avss cparasitic c=2f
xw_lo_h      lo_h      avss cparasitic c=2f
xw_lo_hb     lo_hb     avss cparasitic c=2f
xw_na        na        avss cparasitic c=4f
xw_ni        ni        avss cparasitic c=2f
xw_outm      outm      avss cparasitic c=5f
xw_outp      outp      avss cparasitic c=5f
xw_pc        pc        avss cparasitic c=2f
xw_vhi       vhi       avss cparasitic c=2f
xw_vlo       vlo       avss cparasitic c=2f
xw_pre       pre       avss cparasitic c=2f
xw_pre_h     pre_h     avss cparasitic c=2f
xw_pre_hb    pre_hb    avss cparasitic c=2f
xw_sbm       sbm       avss cparasitic c=2f
xw_sbp       sbp       avss cparasitic c=2f
xw_vcal_hi   vcal_hi   avss cparasitic c=2f
xw_vcal_lo   vcal_lo   avss cparasitic c=2f
xw_vcm_ref   vcm_ref   avss cparasitic c=2f
xw_vctrl_m   vctrl_m   avss cparasitic c=3f
xw_vctrl_p   vctrl_p   avss cparasitic c=3f
xw_vo        vo        avss cparasitic c=5f
.ends loopfilter

* ----------------------------------------------------------------------
* Clamp thresholds and bias
* ----------------------------------------------------------------------
.subckt loopfilter_clamp_bias avdd avss vcal_hi vcal_lo ni pc vhi vlo na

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

* thresholds, 0.9 uA through 1.8 times xr_d either side of the cal levels
xmp_u     vhi     pc      avdd   avdd  sg13_hv_pmos w=1u  l=4u           $ 0.9 uA
xr_u      vhi     vcal_hi avss         rhigh w=1u l=167u                 $ 225 mV above vcal_hi, 1.90 V
xmn_l     vlo     ni      avss   avss  sg13_hv_nmos w=1u  l=4u           $ 0.9 uA
xr_l      vcal_lo vlo     avss         rhigh w=1u l=167u                 $ 225 mV below vcal_lo, 1.20 V
xc_vhi    vhi     avss                 cap_cmim w=20u l=20u              $ 0.6 pF, holds the threshold against kickback
xc_vlo    vlo     avss                 cap_cmim w=20u l=20u

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xw_nd        nd        avss cparasitic c=3f
xw_gcg       gcg       avss cparasitic c=5f
xw_ni        ni        avss cparasitic c=7f
xw_pc        pc        avss cparasitic c=4f
xw_ks        ks        avss cparasitic c=3f
xw_vhi       vhi       avss cparasitic c=3f
xw_vlo       vlo       avss cparasitic c=3f
xw_na        na        avss cparasitic c=2f
xw_vcal_hi   vcal_hi   avss cparasitic c=2f
xw_vcal_lo   vcal_lo   avss cparasitic c=3f
.ends loopfilter_clamp_bias

* ----------------------------------------------------------------------
* Comparator clamps of one node
* ----------------------------------------------------------------------
.subckt loopfilter_clamp avdd avss node ni vhi vlo

* upper comparator, ux falls once node passes vhi
xmn_ut    ut      ni      avss   avss  sg13_hv_nmos w=2u  l=4u  ng=2     $ 1.8 uA tail
xmn_u1    ux      node    ut     avss  sg13_hv_nmos w=4u  l=1u
xmn_u2    ud      vhi     ut     avss  sg13_hv_nmos w=4u  l=1u
xmp_ud    ud      ud      avdd   avdd  sg13_hv_pmos w=2u  l=2u
xmp_ux    ux      ud      avdd   avdd  sg13_hv_pmos w=2u  l=2u
xc_ux     ux      avdd                 cap_cmim w=26u l=26u              $ 1 pF, dominant pole of the clamp loop

* upper clamp, a mirror that is cut off while ux sits at avdd
xmp_ug    ug      ux      avdd   avdd  sg13_hv_pmos w=8u  l=0.5u ng=2
xmn_ug    ug      ug      avss   avss  sg13_hv_nmos w=2u  l=0.5u
xmn_us    node    ug      avss   avss  sg13_hv_nmos w=20u l=0.5u ng=4    $ ten times xmn_ug, 320 uA at 32 uA

* lower comparator, lx falls once node drops below vlo
xmn_lt    lt      ni      avss   avss  sg13_hv_nmos w=2u  l=4u  ng=2     $ 1.8 uA tail
xmn_l1    ld      node    lt     avss  sg13_hv_nmos w=4u  l=1u
xmn_l2    lx      vlo     lt     avss  sg13_hv_nmos w=4u  l=1u
xmp_ld    ld      ld      avdd   avdd  sg13_hv_pmos w=2u  l=2u
xmp_lx    lx      ld      avdd   avdd  sg13_hv_pmos w=2u  l=2u
xc_lx     lx      avdd                 cap_cmim w=26u l=26u              $ 1 pF

* lower clamp, degenerated so that its gain stays below the upper one
xmp_ls    node    lx      ls     avdd  sg13_hv_pmos w=50u l=0.5u ng=5
xr_ls     avdd    ls      avss         rppd w=2u l=7.6u                  $ 1 kohm

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xw_node      node      avss cparasitic c=4f
xw_ut        ut        avss cparasitic c=3f
xw_ux        ux        avss cparasitic c=4f
xw_ud        ud        avss cparasitic c=4f
xw_ug        ug        avss cparasitic c=4f
xw_lt        lt        avss cparasitic c=3f
xw_lx        lx        avss cparasitic c=4f
xw_ld        ld        avss cparasitic c=4f
xw_ls        ls        avss cparasitic c=2f
xw_ni        ni        avss cparasitic c=2f
xw_vhi       vhi       avss cparasitic c=2f
xw_vlo       vlo       avss cparasitic c=2f
.ends loopfilter_clamp

* ----------------------------------------------------------------------
* DVDD to AVDD level shift
* ----------------------------------------------------------------------
* No DVDD pin reaches the cell, so the input pulls nl down against a
* constant load. The load is strong enough to release within 2 ns, and the
* weak xmp_i1 delays assertion past release so that switches break before
* they make. The load draws about 10 uA only while the input is asserted.
.subckt loopfilter_shift avdd avss in out_h out_hb
xmn_in    nl      in      avss   avss  sg13_hv_nmos w=8u   l=0.5u        $ wins against the load at 1.14 V gate drive
xmp_ld    nl      avss    avdd   avdd  sg13_hv_pmos w=2u   l=4u          $ about 20 uA
xmp_i1    nh      nl      avdd   avdd  sg13_hv_pmos w=0.5u l=4u          $ weak, slow rise of nh on assertion
xmn_i1    nh      nl      avss   avss  sg13_hv_nmos w=2u   l=0.5u
xmp_i2    out_hb  nh      avdd   avdd  sg13_hv_pmos w=8u   l=0.5u        $ drives two switch pairs, 14 PMOS fingers
xmn_i2    out_hb  nh      avss   avss  sg13_hv_nmos w=4u   l=0.5u
xmp_i3    out_h   out_hb  avdd   avdd  sg13_hv_pmos w=8u   l=0.5u
xmn_i3    out_h   out_hb  avss   avss  sg13_hv_nmos w=4u   l=0.5u

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xw_nh        nh        avss cparasitic c=4f
xw_nl        nl        avss cparasitic c=4f
xw_in        in        avss cparasitic c=2f
xw_out_h     out_h     avss cparasitic c=2f
xw_out_hb    out_hb    avss cparasitic c=4f
.ends loopfilter_shift

* ----------------------------------------------------------------------
* Switch pair onto one reference
* ----------------------------------------------------------------------
.subckt loopfilter_switch_pair avdd avss out c1 ref on onb
xmn_o     out     on      ref    avss  sg13_hv_nmos w=10u  l=0.45u       $ C2 side, 2.5 pF
xmp_o     out     onb     ref    avdd  sg13_hv_pmos w=10u  l=0.45u
xmn_c     c1      on      ref    avss  sg13_hv_nmos w=60u  l=0.45u ng=6  $ C1 side, about 250 ohm
xmp_c     c1      onb     ref    avdd  sg13_hv_pmos w=60u  l=0.45u ng=6

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xw_c1        c1        avss cparasitic c=2f
xw_on        on        avss cparasitic c=2f
xw_onb       onb       avss cparasitic c=2f
xw_out       out       avss cparasitic c=2f
xw_ref       ref       avss cparasitic c=4f
.ends loopfilter_switch_pair

* ----------------------------------------------------------------------
* Half-mode Rz segment and its switch
* ----------------------------------------------------------------------
* The gates come from the half shifter, so the switch is closed while half
* is low. Both ends sit at the control node's DC level, 1.3 to 1.8 V, where
* neither device alone stays below 72 ohm with a 2.375 V gate drive.
* The PMOS body stays on avdd. A well tied to the node would lower its
* threshold, but that well's diode to the substrate is not in the device
* model and would leak onto the node unseen by the leakage sweep.
.subckt loopfilter_half_segment avdd avss top bottom half_h half_hb
xr_h      top     bottom  avss         rppd w=2u l=27.6u                 $ equal to Rz, same device
xmn_h     top     half_hb bottom avss  sg13_hv_nmos w=250u l=0.45u ng=25 $ carries the low end of the range
xmp_h     top     half_h  bottom avdd  sg13_hv_pmos w=500u l=0.45u ng=50 $ 54 ohm together at slow_hot, worst near 1.4 V

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xw_top       top       avss cparasitic c=10f
xw_bottom    bottom    avss cparasitic c=10f
xw_half_h    half_h    avss cparasitic c=8f
xw_half_hb   half_hb   avss cparasitic c=8f
.ends loopfilter_half_segment
