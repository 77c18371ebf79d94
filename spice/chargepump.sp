* ----------------------------------------------------------------------
* chargepump.sp   Differential current-steering pump, 10 to 320 uA
* ----------------------------------------------------------------------
.subckt chargepump avdd avss dvdd up upb dn dnb icp4 icp3 icp2 icp1 icp0
+ iztc outp outm bypass

* ----------------------------------------------------------------------
* Reference and low-pass
* ----------------------------------------------------------------------

xmp_ref       iztc      iztc      avdd      avdd  sg13_hv_pmos w=20u  l=1u    ng=4    $ 20 uA from iztc, mirror master
xr_filter     iztc      ref_filt  avss            rhigh        w=0.5u l=118u          $ 380 kohm
xc_filter     ref_filt  avdd                      cap_cmim     w=63u  l=63u           $ 6 pF, pole near 70 kHz
xmp_bypass    iztc      bypass_h  ref_filt  avdd  sg13_hv_pmos w=4u   l=0.45u ng=1    $ shorts the filter resistor while bypass is high

* bypass level shifter
xmp_bypass_n  bypass_n  bypass    dvdd      dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xmn_bypass_n  bypass_n  bypass    avss      avss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn_bypass_a  bypass_h  bypass    avss      avss  sg13_hv_nmos w=2u   l=0.45u ng=1    $ 1.2 V gate drive must win against the latch
xmn_bypass_b  bypass_l  bypass_n  avss      avss  sg13_hv_nmos w=2u   l=0.45u ng=1
xmp_bypass_a  bypass_h  bypass_l  avdd      avdd  sg13_hv_pmos w=0.5u l=1u    ng=1
xmp_bypass_b  bypass_l  bypass_h  avdd      avdd  sg13_hv_pmos w=0.5u l=1u    ng=1

* filtered 10 uA into the dac master
xmp_nref      nref      ref_filt  avdd      avdd  sg13_hv_pmos w=10u  l=1u    ng=2    $ half of the iztc diode
xmn_nref_sel  nref      dvdd      nref_d    avss  sg13_hv_nmos w=2u   l=0.45u ng=1    $ copies a code switch at 5 uA/um
xmn_nref      nref_d    nref      avss      avss  sg13_hv_nmos w=10u  l=2u    ng=4    $ four 2.5 uA dac units

* ----------------------------------------------------------------------
* Current dac
* ----------------------------------------------------------------------
* Each unit sinks 2.5 uA, a quarter of the pump step. The always-on unit
* and the master get a series device held on by dvdd, so that every unit
* sees the same drain voltage.

xmn_dac_base  dac_base  nref      avss      avss  sg13_hv_nmos w=2.5u l=2u    ng=1
xmn_dac0      dac0      nref      avss      avss  sg13_hv_nmos w=2.5u l=2u    ng=1
xmn_dac1      dac1      nref      avss      avss  sg13_hv_nmos w=5u   l=2u    ng=2
xmn_dac2      dac2      nref      avss      avss  sg13_hv_nmos w=10u  l=2u    ng=4
xmn_dac3      dac3      nref      avss      avss  sg13_hv_nmos w=20u  l=2u    ng=8
xmn_dac4      dac4      nref      avss      avss  sg13_hv_nmos w=40u  l=2u    ng=16

* code switches
xmn_sel_base  pdac      dvdd      dac_base  avss  sg13_hv_nmos w=0.5u l=0.45u ng=1
xmn_sel0      pdac      icp0      dac0      avss  sg13_hv_nmos w=0.5u l=0.45u ng=1    $ dvdd gate drive, 5 uA/um in every switch
xmn_sel1      pdac      icp1      dac1      avss  sg13_hv_nmos w=1u   l=0.45u ng=1
xmn_sel2      pdac      icp2      dac2      avss  sg13_hv_nmos w=2u   l=0.45u ng=1
xmn_sel3      pdac      icp3      dac3      avss  sg13_hv_nmos w=4u   l=0.45u ng=1
xmn_sel4      pdac      icp4      dac4      avss  sg13_hv_nmos w=8u   l=0.45u ng=2

* dac masters, a quarter of the pump current
xmp_pdac      pdac      pdac      avdd      avdd  sg13_hv_pmos w=100u l=1u    ng=10   $ 80 uA at code 31, weak inversion
xmp_ndac      ndac      pdac      avdd      avdd  sg13_hv_pmos w=98u  l=1u    ng=10   $ 2% narrow, offsets its higher drain voltage
xmn_ndac      ndac      ndac      avss      avss  sg13_hv_nmos w=50u  l=4u    ng=10   $ long channel keeps the 4x sinks ratio-true

* ----------------------------------------------------------------------
* Pump sources and sinks
* ----------------------------------------------------------------------
* The sources run with about 0.1 V overdrive so that 0.4 V of headroom
* holds the current at outp = 1.9 V and avdd = 2.375 V.

xmp_src_up    src_up    pdac      avdd      avdd  sg13_hv_pmos w=400u l=1u    ng=40   $ 4x pdac, 320 uA at code 31
xmp_src_dn    src_dn    pdac      avdd      avdd  sg13_hv_pmos w=400u l=1u    ng=40
xmn_snk_up    snk_up    ndac      avss      avss  sg13_hv_nmos w=200u l=4u    ng=40   $ 4x ndac
xmn_snk_dn    snk_dn    ndac      avss      avss  sg13_hv_nmos w=200u l=4u    ng=40

* steering switches, outp side
xmp_up_out    outp      up_pg     src_up    avdd  sg13_hv_pmos w=16u  l=0.45u ng=4    $ 0.2 V drop at 320 uA
xmp_up_dump   dump_p    up_pd     src_up    avdd  sg13_hv_pmos w=16u  l=0.45u ng=4
xmn_dn_out    outp      dn_ng     snk_dn    avss  sg13_hv_nmos w=16u  l=0.45u ng=4    $ saturates as a cascode at high outputs
xmn_dn_dump   dump_p    dn_nd     snk_dn    avss  sg13_hv_nmos w=16u  l=0.45u ng=4

* steering switches, outm side
xmp_dn_out    outm      dn_pg     src_dn    avdd  sg13_hv_pmos w=16u  l=0.45u ng=4
xmp_dn_dump   dump_m    dn_pd     src_dn    avdd  sg13_hv_pmos w=16u  l=0.45u ng=4
xmn_up_out    outm      up_ng     snk_up    avss  sg13_hv_nmos w=16u  l=0.45u ng=4
xmn_up_dump   dump_m    up_nd     snk_up    avss  sg13_hv_nmos w=16u  l=0.45u ng=4

* gate feedthrough dummies
* Each output carries a half-size dummy, source and drain on the output,
* gated by the dump gate of the switch beside it. The dump gate moves
* against the out gate, so the two overlap charges cancel on the output.
xmp_up_dmy    outp      up_pd     outp      avdd  sg13_hv_pmos w=8u   l=0.45u ng=2
xmn_dn_dmy    outp      dn_nd     outp      avss  sg13_hv_nmos w=8u   l=0.45u ng=2
xmp_dn_dmy    outm      dn_pd     outm      avdd  sg13_hv_pmos w=8u   l=0.45u ng=2
xmn_up_dmy    outm      up_nd     outm      avss  sg13_hv_nmos w=8u   l=0.45u ng=2

* ----------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------
* The shifter's falling node is fast and its rising node slow. The out
* gates follow the node that falls on assertion and the dump gates the
* node that falls on release, so the steered current never stops. Each
* nmos gate is one inverter behind its pmos gate at both edges, so the
* source and sink windows on an output have the same length.

* up shifter
xmn_up_lsa    up_lsa    up        avss      avss  sg13_hv_nmos w=20u  l=0.45u ng=4    $ 1.2 V gate drive, flips the latch in 0.35 ns
xmn_up_lsb    up_lsb    upb       avss      avss  sg13_hv_nmos w=20u  l=0.45u ng=4
xmp_up_lsa    up_lsa    up_lsb    avdd      avdd  sg13_hv_pmos w=2u   l=0.45u ng=1
xmp_up_lsb    up_lsb    up_lsa    avdd      avdd  sg13_hv_pmos w=2u   l=0.45u ng=1

* up buffers
xmp_up_ga     up_ga     up_lsa    avdd      avdd  sg13_hv_pmos w=4u   l=0.45u ng=1
xmn_up_ga     up_ga     up_lsa    avss      avss  sg13_hv_nmos w=2u   l=0.45u ng=1
xmp_up_pg     up_pg     up_ga     avdd      avdd  sg13_hv_pmos w=12u  l=0.45u ng=3    $ one switch and one inverter
xmn_up_pg     up_pg     up_ga     avss      avss  sg13_hv_nmos w=6u   l=0.45u ng=2
xmp_up_ng     up_ng     up_pg     avdd      avdd  sg13_hv_pmos w=8u   l=0.45u ng=2
xmn_up_ng     up_ng     up_pg     avss      avss  sg13_hv_nmos w=4u   l=0.45u ng=1
xmp_up_gb     up_gb     up_lsb    avdd      avdd  sg13_hv_pmos w=4u   l=0.45u ng=1
xmn_up_gb     up_gb     up_lsb    avss      avss  sg13_hv_nmos w=2u   l=0.45u ng=1
xmp_up_pd     up_pd     up_gb     avdd      avdd  sg13_hv_pmos w=12u  l=0.45u ng=3
xmn_up_pd     up_pd     up_gb     avss      avss  sg13_hv_nmos w=6u   l=0.45u ng=2
xmp_up_nd     up_nd     up_pd     avdd      avdd  sg13_hv_pmos w=8u   l=0.45u ng=2
xmn_up_nd     up_nd     up_pd     avss      avss  sg13_hv_nmos w=4u   l=0.45u ng=1

* dn shifter
xmn_dn_lsa    dn_lsa    dn        avss      avss  sg13_hv_nmos w=20u  l=0.45u ng=4
xmn_dn_lsb    dn_lsb    dnb       avss      avss  sg13_hv_nmos w=20u  l=0.45u ng=4
xmp_dn_lsa    dn_lsa    dn_lsb    avdd      avdd  sg13_hv_pmos w=2u   l=0.45u ng=1
xmp_dn_lsb    dn_lsb    dn_lsa    avdd      avdd  sg13_hv_pmos w=2u   l=0.45u ng=1

* dn buffers
xmp_dn_ga     dn_ga     dn_lsa    avdd      avdd  sg13_hv_pmos w=4u   l=0.45u ng=1
xmn_dn_ga     dn_ga     dn_lsa    avss      avss  sg13_hv_nmos w=2u   l=0.45u ng=1
xmp_dn_pg     dn_pg     dn_ga     avdd      avdd  sg13_hv_pmos w=12u  l=0.45u ng=3
xmn_dn_pg     dn_pg     dn_ga     avss      avss  sg13_hv_nmos w=6u   l=0.45u ng=2
xmp_dn_ng     dn_ng     dn_pg     avdd      avdd  sg13_hv_pmos w=8u   l=0.45u ng=2
xmn_dn_ng     dn_ng     dn_pg     avss      avss  sg13_hv_nmos w=4u   l=0.45u ng=1
xmp_dn_gb     dn_gb     dn_lsb    avdd      avdd  sg13_hv_pmos w=4u   l=0.45u ng=1
xmn_dn_gb     dn_gb     dn_lsb    avss      avss  sg13_hv_nmos w=2u   l=0.45u ng=1
xmp_dn_pd     dn_pd     dn_gb     avdd      avdd  sg13_hv_pmos w=12u  l=0.45u ng=3
xmn_dn_pd     dn_pd     dn_gb     avss      avss  sg13_hv_nmos w=6u   l=0.45u ng=2
xmp_dn_nd     dn_nd     dn_pd     avdd      avdd  sg13_hv_pmos w=8u   l=0.45u ng=2
xmn_dn_nd     dn_nd     dn_pd     avss      avss  sg13_hv_nmos w=4u   l=0.45u ng=1

* ----------------------------------------------------------------------
* Dump buffers
* ----------------------------------------------------------------------
* Unity-gain followers hold each dump node at its output voltage, so a
* source or sink keeps its drain voltage when it is steered.

* outp side
xmn_bufp_in   bufp_d    outp      bufp_t    avss  sg13_hv_nmos w=10u  l=1u    ng=2
xmn_bufp_fb   dump_p    dump_p    bufp_t    avss  sg13_hv_nmos w=10u  l=1u    ng=2
xmp_bufp_d    bufp_d    bufp_d    avdd      avdd  sg13_hv_pmos w=10u  l=1u    ng=2
xmp_bufp_o    dump_p    bufp_d    avdd      avdd  sg13_hv_pmos w=10u  l=1u    ng=2
xmn_bufp_tail bufp_t    nref      avss      avss  sg13_hv_nmos w=20u  l=2u    ng=8    $ 20 uA, eight dac units
xc_dump_p     dump_p    avss                      cap_cmim     w=126u l=126u          $ 24 pF, 10 mV droop in a 1 ns one-sided pulse

* outm side
xmn_bufm_in   bufm_d    outm      bufm_t    avss  sg13_hv_nmos w=10u  l=1u    ng=2
xmn_bufm_fb   dump_m    dump_m    bufm_t    avss  sg13_hv_nmos w=10u  l=1u    ng=2
xmp_bufm_d    bufm_d    bufm_d    avdd      avdd  sg13_hv_pmos w=10u  l=1u    ng=2
xmp_bufm_o    dump_m    bufm_d    avdd      avdd  sg13_hv_pmos w=10u  l=1u    ng=2
xmn_bufm_tail bufm_t    nref      avss      avss  sg13_hv_nmos w=20u  l=2u    ng=8
xc_dump_m     dump_m    avss                      cap_cmim     w=126u l=126u

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------

xcw_iztc     iztc     avss  cparasitic c=4f
xcw_ref_filt ref_filt avss  cparasitic c=4f
xcw_bypass_h bypass_h avss  cparasitic c=4f
xcw_bypass_n bypass_n avss  cparasitic c=3f
xcw_bypass   bypass   avss  cparasitic c=3f
xcw_bypass_l bypass_l avss  cparasitic c=3f
xcw_nref     nref     avss  cparasitic c=11f
xcw_nref_d   nref_d   avss  cparasitic c=2f
xcw_dac_base dac_base avss  cparasitic c=2f
xcw_dac0     dac0     avss  cparasitic c=2f
xcw_dac1     dac1     avss  cparasitic c=2f
xcw_dac2     dac2     avss  cparasitic c=2f
xcw_dac3     dac3     avss  cparasitic c=2f
xcw_dac4     dac4     avss  cparasitic c=2f
xcw_pdac     pdac     avss  cparasitic c=11f
xcw_icp0     icp0     avss  cparasitic c=2f
xcw_icp1     icp1     avss  cparasitic c=2f
xcw_icp2     icp2     avss  cparasitic c=2f
xcw_icp3     icp3     avss  cparasitic c=2f
xcw_icp4     icp4     avss  cparasitic c=2f
xcw_ndac     ndac     avss  cparasitic c=5f
xcw_src_up   src_up   avss  cparasitic c=3f
xcw_src_dn   src_dn   avss  cparasitic c=3f
xcw_snk_up   snk_up   avss  cparasitic c=3f
xcw_snk_dn   snk_dn   avss  cparasitic c=3f
xcw_outp     outp     avss  cparasitic c=7f
xcw_up_pg    up_pg    avss  cparasitic c=5f
xcw_dump_p   dump_p   avss  cparasitic c=6f
xcw_up_pd    up_pd    avss  cparasitic c=6f
xcw_dn_ng    dn_ng    avss  cparasitic c=3f
xcw_dn_nd    dn_nd    avss  cparasitic c=4f
xcw_outm     outm     avss  cparasitic c=7f
xcw_dn_pg    dn_pg    avss  cparasitic c=5f
xcw_dump_m   dump_m   avss  cparasitic c=6f
xcw_dn_pd    dn_pd    avss  cparasitic c=6f
xcw_up_ng    up_ng    avss  cparasitic c=3f
xcw_up_nd    up_nd    avss  cparasitic c=4f
xcw_up_lsa   up_lsa   avss  cparasitic c=5f
xcw_up       up       avss  cparasitic c=2f
xcw_up_lsb   up_lsb   avss  cparasitic c=5f
xcw_upb      upb      avss  cparasitic c=2f
xcw_up_ga    up_ga    avss  cparasitic c=4f
xcw_up_gb    up_gb    avss  cparasitic c=4f
xcw_dn_lsa   dn_lsa   avss  cparasitic c=5f
xcw_dn       dn       avss  cparasitic c=2f
xcw_dn_lsb   dn_lsb   avss  cparasitic c=5f
xcw_dnb      dnb      avss  cparasitic c=2f
xcw_dn_ga    dn_ga    avss  cparasitic c=4f
xcw_dn_gb    dn_gb    avss  cparasitic c=4f
xcw_bufp_d   bufp_d   avss  cparasitic c=4f
xcw_bufp_t   bufp_t   avss  cparasitic c=3f
xcw_bufm_d   bufm_d   avss  cparasitic c=4f
xcw_bufm_t   bufm_t   avss  cparasitic c=3f
.ends chargepump
