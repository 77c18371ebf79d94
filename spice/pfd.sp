* ----------------------------------------------------------------------
* pfd.sp   Three-state phase-frequency detector, DVDD logic
* ----------------------------------------------------------------------
.subckt pfd dvdd dvss ref fb rst up upb dn dnb

* ----------------------------------------------------------------------
* Up flip-flop, set by ref
* ----------------------------------------------------------------------
* Edge-triggered with d tied high. clear_n low clears it at once, and a
* ref still high after the clear cannot set it until its next rising edge.

* up_g2 = nand3(up_g1, clear_n, ref)
xmp_up_g2a  up_g2   up_g1    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1   $ matches one stacked nand pull-down
xmp_up_g2b  up_g2   clear_n  dvdd    dvdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xmp_up_g2c  up_g2   ref      dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmn_up_g2a  up_g2   ref      up_g2s1 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1   $ 3-stack at 3x unit width, clock on top
xmn_up_g2b  up_g2s1 clear_n  up_g2s2 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_up_g2c  up_g2s2 up_g1    dvss    dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1

* up_g3 = nand3(up_g2, ref, up_g4)
xmp_up_g3a  up_g3   up_g2    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_up_g3b  up_g3   ref      dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_up_g3c  up_g3   up_g4    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmn_up_g3a  up_g3   up_g2    up_g3s1 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_up_g3b  up_g3s1 ref      up_g3s2 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_up_g3c  up_g3s2 up_g4    dvss    dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1

* up_g4 = nand2(up_g3, clear_n)
xmp_up_g4a  up_g4   up_g3    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_up_g4b  up_g4   clear_n  dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmn_up_g4a  up_g4   clear_n  up_g4s  dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1   $ 2-stack at 2x unit width
xmn_up_g4b  up_g4s  up_g3    dvss    dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1

* up_g1 = nand2(up_g4, up_g2)
xmp_up_g1a  up_g1   up_g4    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_up_g1b  up_g1   up_g2    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmn_up_g1a  up_g1   up_g2    up_g1s  dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xmn_up_g1b  up_g1s  up_g4    dvss    dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1

* up_q = nand2(up_g2, up_qb)
xmp_up_qa   up_q    up_g2    dvdd    dvdd  sg13_lv_pmos w=2.0u l=0.13u ng=1   $ rising edge sets the pulse start
xmp_up_qb   up_q    up_qb    dvdd    dvdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xmn_up_qa   up_q    up_g2    up_qs   dvss  sg13_lv_nmos w=2.0u l=0.13u ng=1
xmn_up_qb   up_qs   up_qb    dvss    dvss  sg13_lv_nmos w=2.0u l=0.13u ng=1

* up_qb = nand3(up_q, up_g3, clear_n)
xmp_up_qba  up_qb   up_q     dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_up_qbb  up_qb   up_g3    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_up_qbc  up_qb   clear_n  dvdd    dvdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xmn_up_qba  up_qb   up_q     up_qbs1 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_up_qbb  up_qbs1 up_g3    up_qbs2 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_up_qbc  up_qbs2 clear_n  dvss    dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1

* ----------------------------------------------------------------------
* Dn flip-flop, set by fb
* ----------------------------------------------------------------------

* dn_g2 = nand3(dn_g1, clear_n, fb)
xmp_dn_g2a  dn_g2   dn_g1    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_dn_g2b  dn_g2   clear_n  dvdd    dvdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xmp_dn_g2c  dn_g2   fb        dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmn_dn_g2a  dn_g2   fb        dn_g2s1 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_dn_g2b  dn_g2s1 clear_n  dn_g2s2 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_dn_g2c  dn_g2s2 dn_g1    dvss    dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1

* dn_g3 = nand3(dn_g2, fb  , dn_g4)
xmp_dn_g3a  dn_g3   dn_g2    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_dn_g3b  dn_g3   fb        dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_dn_g3c  dn_g3   dn_g4    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmn_dn_g3a  dn_g3   dn_g2    dn_g3s1 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_dn_g3b  dn_g3s1 fb        dn_g3s2 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_dn_g3c  dn_g3s2 dn_g4    dvss    dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1

* dn_g4 = nand2(dn_g3, clear_n)
xmp_dn_g4a  dn_g4   dn_g3    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_dn_g4b  dn_g4   clear_n  dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmn_dn_g4a  dn_g4   clear_n  dn_g4s  dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xmn_dn_g4b  dn_g4s  dn_g3    dvss    dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1

* dn_g1 = nand2(dn_g4, dn_g2)
xmp_dn_g1a  dn_g1   dn_g4    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_dn_g1b  dn_g1   dn_g2    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmn_dn_g1a  dn_g1   dn_g2    dn_g1s  dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xmn_dn_g1b  dn_g1s  dn_g4    dvss    dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1

* dn_q = nand2(dn_g2, dn_qb)
xmp_dn_qa   dn_q    dn_g2    dvdd    dvdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xmp_dn_qb   dn_q    dn_qb    dvdd    dvdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xmn_dn_qa   dn_q    dn_g2    dn_qs   dvss  sg13_lv_nmos w=2.0u l=0.13u ng=1
xmn_dn_qb   dn_qs   dn_qb    dvss    dvss  sg13_lv_nmos w=2.0u l=0.13u ng=1

* dn_qb = nand3(dn_q, dn_g3, clear_n)
xmp_dn_qba  dn_qb   dn_q     dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_dn_qbb  dn_qb   dn_g3    dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_dn_qbc  dn_qb   clear_n  dvdd    dvdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xmn_dn_qba  dn_qb   dn_q     dn_qbs1 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_dn_qbb  dn_qbs1 dn_g3    dn_qbs2 dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_dn_qbc  dn_qbs2 clear_n  dvss    dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1

* ----------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------
* The reset pulse is about 1.3 ns. The pump's shifters and switch nodes
* settle within about 1 ns of each edge, and a pulse shorter than that
* gives a charge that depends on the width of the other pulse: at 0.6 ns
* the transfer near lock was 1.2 times 2 Icp.

* both_n = nand2(up_q, dn_q)
xmp_both_a  both_n  up_q     dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmp_both_b  both_n  dn_q     dvdd    dvdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xmn_both_a  both_n  up_q     both_s  dvss  sg13_lv_nmos w=2.0u l=0.13u ng=1
xmn_both_b  both_s  dn_q     dvss    dvss  sg13_lv_nmos w=2.0u l=0.13u ng=1

* delay, then and
xmp_delay1  delay1  both_n   dvdd    dvdd  sg13_lv_pmos w=0.5u l=0.8u  ng=1   $ long channel sets the delay per stage
xmn_delay1  delay1  both_n   dvss    dvss  sg13_lv_nmos w=0.3u l=0.8u  ng=1
xmp_delay2  delay2  delay1   dvdd    dvdd  sg13_lv_pmos w=0.5u l=0.8u  ng=1
xmn_delay2  delay2  delay1   dvss    dvss  sg13_lv_nmos w=0.3u l=0.8u  ng=1
xmp_both    both    delay2   dvdd    dvdd  sg13_lv_pmos w=3.0u l=0.13u ng=1
xmn_both    both    delay2   dvss    dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1

* clear_n = nor2(both, rst)
xmp_clear_a clear_s both     dvdd    dvdd  sg13_lv_pmos w=4.0u l=0.13u ng=2   $ drives six clear inputs
xmp_clear_b clear_n rst      clear_s dvdd  sg13_lv_pmos w=4.0u l=0.13u ng=2
xmn_clear_a clear_n both     dvss    dvss  sg13_lv_nmos w=3.0u l=0.13u ng=2
xmn_clear_b clear_n rst      dvss    dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1

* ----------------------------------------------------------------------
* Complementary outputs
* ----------------------------------------------------------------------
* The always-on transmission gate stands in for the first inverter of
* the true path, so that up and upb cross within 10 ps.

xmp_up_inv1 up_inv   up_q    dvdd    dvdd  sg13_lv_pmos w=3.0u l=0.13u ng=1
xmn_up_inv1 up_inv   up_q    dvss    dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xmp_up_out  up       up_inv  dvdd    dvdd  sg13_lv_pmos w=6.0u l=0.13u ng=2   $ drives a 20 um hv shifter gate
xmn_up_out  up       up_inv  dvss    dvss  sg13_lv_nmos w=3.0u l=0.13u ng=1
xmp_up_pass up_pass  dvss    up_q    dvdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xmn_up_pass up_pass  dvdd    up_q    dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xmp_upb_out upb      up_pass dvdd    dvdd  sg13_lv_pmos w=6.0u l=0.13u ng=2
xmn_upb_out upb      up_pass dvss    dvss  sg13_lv_nmos w=3.0u l=0.13u ng=1

xmp_dn_inv1 dn_inv   dn_q    dvdd    dvdd  sg13_lv_pmos w=3.0u l=0.13u ng=1
xmn_dn_inv1 dn_inv   dn_q    dvss    dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xmp_dn_out  dn       dn_inv  dvdd    dvdd  sg13_lv_pmos w=6.0u l=0.13u ng=2
xmn_dn_out  dn       dn_inv  dvss    dvss  sg13_lv_nmos w=3.0u l=0.13u ng=1
xmp_dn_pass dn_pass  dvss    dn_q    dvdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xmn_dn_pass dn_pass  dvdd    dn_q    dvss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xmp_dnb_out dnb      dn_pass dvdd    dvdd  sg13_lv_pmos w=6.0u l=0.13u ng=2
xmn_dnb_out dnb      dn_pass dvss    dvss  sg13_lv_nmos w=3.0u l=0.13u ng=1

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------

xcw_up_g2   up_g2   dvss  cparasitic c=10f
xcw_up_g1   up_g1   dvss  cparasitic c=5f
xcw_clear_n clear_n dvss  cparasitic c=15f
xcw_ref     ref     dvss  cparasitic c=4f
xcw_up_g2s1 up_g2s1 dvss  cparasitic c=2f
xcw_up_g2s2 up_g2s2 dvss  cparasitic c=2f
xcw_up_g3   up_g3   dvss  cparasitic c=8f
xcw_up_g4   up_g4   dvss  cparasitic c=7f
xcw_up_g3s1 up_g3s1 dvss  cparasitic c=2f
xcw_up_g3s2 up_g3s2 dvss  cparasitic c=2f
xcw_up_g4s  up_g4s  dvss  cparasitic c=2f
xcw_up_g1s  up_g1s  dvss  cparasitic c=2f
xcw_up_q    up_q    dvss  cparasitic c=11f
xcw_up_qb   up_qb   dvss  cparasitic c=6f
xcw_up_qs   up_qs   dvss  cparasitic c=2f
xcw_up_qbs1 up_qbs1 dvss  cparasitic c=2f
xcw_up_qbs2 up_qbs2 dvss  cparasitic c=2f
xcw_dn_g2   dn_g2   dvss  cparasitic c=10f
xcw_dn_g1   dn_g1   dvss  cparasitic c=5f
xcw_fb      fb      dvss  cparasitic c=4f
xcw_dn_g2s1 dn_g2s1 dvss  cparasitic c=2f
xcw_dn_g2s2 dn_g2s2 dvss  cparasitic c=2f
xcw_dn_g3   dn_g3   dvss  cparasitic c=8f
xcw_dn_g4   dn_g4   dvss  cparasitic c=7f
xcw_dn_g3s1 dn_g3s1 dvss  cparasitic c=2f
xcw_dn_g3s2 dn_g3s2 dvss  cparasitic c=2f
xcw_dn_g4s  dn_g4s  dvss  cparasitic c=2f
xcw_dn_g1s  dn_g1s  dvss  cparasitic c=2f
xcw_dn_q    dn_q    dvss  cparasitic c=11f
xcw_dn_qb   dn_qb   dvss  cparasitic c=6f
xcw_dn_qs   dn_qs   dvss  cparasitic c=2f
xcw_dn_qbs1 dn_qbs1 dvss  cparasitic c=2f
xcw_dn_qbs2 dn_qbs2 dvss  cparasitic c=2f
xcw_both_n  both_n  dvss  cparasitic c=5f
xcw_both_s  both_s  dvss  cparasitic c=2f
xcw_delay1  delay1  dvss  cparasitic c=4f
xcw_delay2  delay2  dvss  cparasitic c=4f
xcw_both    both    dvss  cparasitic c=4f
xcw_clear_s clear_s dvss  cparasitic c=2f
xcw_rst     rst     dvss  cparasitic c=2f
xcw_up_inv  up_inv  dvss  cparasitic c=4f
xcw_up      up      dvss  cparasitic c=2f
xcw_up_pass up_pass dvss  cparasitic c=4f
xcw_upb     upb     dvss  cparasitic c=2f
xcw_dn_inv  dn_inv  dvss  cparasitic c=4f
xcw_dn      dn      dvss  cparasitic c=2f
xcw_dn_pass dn_pass dvss  cparasitic c=4f
xcw_dnb     dnb     dvss  cparasitic c=2f
.ends pfd
