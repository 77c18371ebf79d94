* ----------------------------------------------------------------------
* bias_ptat.sp   Delta-Vbe bias core, sinks and filter references
* ----------------------------------------------------------------------
.subckt bias_ptat avdd avss en iptat7 iptat6 iptat5 iptat4 iptat3 iptat2
+ iptat1 iptat0 iztc vcm_ref vcal_lo vcal_hi

* ----------------------------------------------------------------------
* Enable level shift
* ----------------------------------------------------------------------
* The cell has no DVDD pin, so en pulls down against a 1 uA long-channel
* load instead of driving a cross-coupled shifter.
xmn_en    en_n    en      avss   avss  sg13_hv_nmos w=2u   l=0.5u        $ 80 uA at 1.14 V gate, beats the load
xmp_enl   en_n    avss    avdd   avdd  sg13_hv_pmos w=0.5u l=20u         $ 1.2 uA static load while enabled
xmp_eni   en_h    en_n    avdd   avdd  sg13_hv_pmos w=1u   l=0.5u
xmn_eni   en_h    en_n    avss   avss  sg13_hv_nmos w=0.5u l=0.5u

* ----------------------------------------------------------------------
* Delta-Vbe core
* ----------------------------------------------------------------------
* PMOS mirror forces equal legs, so 20 uA = VT ln(10) / R at 27 C
xmp_c1    vbp     vbp     avdd   avdd  sg13_hv_pmos w=24u  l=3u  ng=4  $ W/L 8, keeps vbz above 1.2 V at 2.375 V
xmp_c2    vbn     vbp     avdd   avdd  sg13_hv_pmos w=24u  l=3u  ng=4
xq_c1     vbn     vbn     avss   avss  npn13G2 Nx=1                      $ unit emitter, 20 uA
xq_c2a    vbp     vbn     ecore  avss  npn13G2 Nx=1                      $ ten unit emitters, 1:10 area
xq_c2b    vbp     vbn     ecore  avss  npn13G2 Nx=1
xq_c2c    vbp     vbn     ecore  avss  npn13G2 Nx=1
xq_c2d    vbp     vbn     ecore  avss  npn13G2 Nx=1
xq_c2e    vbp     vbn     ecore  avss  npn13G2 Nx=1
xq_c2f    vbp     vbn     ecore  avss  npn13G2 Nx=1
xq_c2g    vbp     vbn     ecore  avss  npn13G2 Nx=1
xq_c2h    vbp     vbn     ecore  avss  npn13G2 Nx=1
xq_c2i    vbp     vbn     ecore  avss  npn13G2 Nx=1
xq_c2j    vbp     vbn     ecore  avss  npn13G2 Nx=1
xr_core   ecore   avss    avss         rppd w=1u l=11.73u                $ 3.1 kohm, VT ln(10) at 20 uA
xc_core   vbp     avdd                 cap_cmim w=20u l=20u              $ 0.6 pF, core loop and noise

* start-up
xmp_su    su      en_n    avdd   avdd  sg13_hv_pmos w=0.5u l=20u         $ 1.2 uA against 5 uA
xmn_sus   su      vbn2    avss   avss  sg13_hv_nmos w=4u   l=4u          $ 5 uA once the core runs
xmn_su    vbp     su      avss   avss  sg13_hv_nmos w=0.5u l=10u         $ weak kick, no surge through the core
xmn_sud   su      en_n    avss   avss  sg13_hv_nmos w=0.5u l=0.5u

* power-down
xmp_offp  vbp     en_h    avdd   avdd  sg13_hv_pmos w=1u   l=0.5u
xmn_offn  vbn     en_n    avss   avss  sg13_hv_nmos w=1u   l=0.5u

* ----------------------------------------------------------------------
* PTAT sinks
* ----------------------------------------------------------------------
xmp_pt    vbn2    vbp     avdd   avdd  sg13_hv_pmos w=24u  l=3u  ng=4
xmn_pt    vbn2    vbn2    avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4  $ 0.25 V overdrive, 0.5 V compliance
xmn_off2  vbn2    en_n    avss   avss  sg13_hv_nmos w=1u   l=0.5u
xc_pt     vbn2    avss                 cap_cmim w=40u l=40u              $ 2.4 pF on the sink gates
xmn_o7    iptat7  vbn2    avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4  $ 64 um2 each for 2% matching
xmn_o6    iptat6  vbn2    avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4
xmn_o5    iptat5  vbn2    avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4
xmn_o4    iptat4  vbn2    avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4
xmn_o3    iptat3  vbn2    avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4
xmn_o2    iptat2  vbn2    avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4
xmn_o1    iptat1  vbn2    avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4
xmn_o0    iptat0  vbn2    avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4

* ----------------------------------------------------------------------
* Vbe/R cell and flat sum
* ----------------------------------------------------------------------
* Qa runs at the PTAT current and Qb copies its Vbe onto xr_vbe. Adding
* 0.29 of the PTAT current in vbz gives a bandgap-like I*R, so the pump
* current times an rppd resistor holds over temperature and sheet spread.
xmp_vb    ca      vbp     avdd   avdd  sg13_hv_pmos w=24u  l=3u  ng=4
xq_va     ca      nba     avss   avss  npn13G2 Nx=1
xq_vb     vbz     ca      nba    avss  npn13G2 Nx=1
xr_vbe    nba     avss    avss         rppd w=1u l=204.6u                $ 54 kohm, Vbe part of the flat current
xc_va     ca      avss                 cap_cmim w=7u l=7u                $ 74 fF, Qa-Qb loop pole
xmn_offa  ca      en_n    avss   avss  sg13_hv_nmos w=1u   l=0.5u
xmp_z     vbz     vbz     avdd   avdd  sg13_hv_pmos w=24u  l=3u  ng=4
xmn_zpt   vbz     vbn2    avss   avss  sg13_hv_nmos w=4.62u l=4u        $ PTAT share of the flat current
xmp_offz  vbz     en_h    avdd   avdd  sg13_hv_pmos w=1u   l=0.5u
xc_z      vbz     avdd                 cap_cmim w=20u l=20u              $ 0.6 pF
xmp_z2    nz      vbz     avdd   avdd  sg13_hv_pmos w=24u  l=3u  ng=4
xmn_z     nz      nz      avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4
xmn_offz  nz      en_n    avss   avss  sg13_hv_nmos w=1u   l=0.5u
xc_zn     nz      avss                 cap_cmim w=40u l=40u              $ 2.4 pF
xmn_zo    iztc    nz      avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4

* ----------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------
* Flat current through the same rppd type, so the taps follow the
* bandgap-like voltage and not the sheet resistance.
xmp_lad   tap_hi  vbz     avdd   avdd  sg13_hv_pmos w=24u  l=3u  ng=4
xr_lad2   tap_hi  tap_cm  avss         rppd w=1u l=24.19u                $ 6.25 kohm, 125 mV step
xr_lad1   tap_cm  tap_lo  avss         rppd w=1u l=24.19u
xr_lad0   tap_lo  avss    avss         rppd w=1u l=278.5u                $ 71 kohm, 1.425 V base
xc_tlo    tap_lo  avss                 cap_cmim w=20u l=20u              $ 0.6 pF, ladder noise pole near 3 MHz
xc_tcm    tap_cm  avss                 cap_cmim w=20u l=20u
xc_thi    tap_hi  avss                 cap_cmim w=20u l=20u

* ----------------------------------------------------------------------
* Reference buffers
* ----------------------------------------------------------------------
* The cal buffers move 100 pF by 0.5 V differential in one step and get
* 140 uA of slew. Precharge pulls vcm_ref both ways at once, so its
* buffer runs at 1:4.
xbuf_lo   avdd avss vbn2 tap_lo vcal_lo bias_ptat_buffer ratio=7
xbuf_cm   avdd avss vbn2 tap_cm vcm_ref bias_ptat_buffer ratio=4
xbuf_hi   avdd avss vbn2 tap_hi vcal_hi bias_ptat_buffer ratio=7

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xw_ca        ca        avss cparasitic c=5f
xw_ecore     ecore     avss cparasitic c=11f
xw_en        en        avss cparasitic c=2f
xw_en_h      en_h      avss cparasitic c=4f
xw_en_n      en_n      avss cparasitic c=10f
xw_iptat0    iptat0    avss cparasitic c=2f
xw_iptat1    iptat1    avss cparasitic c=2f
xw_iptat2    iptat2    avss cparasitic c=2f
xw_iptat3    iptat3    avss cparasitic c=2f
xw_iptat4    iptat4    avss cparasitic c=2f
xw_iptat5    iptat5    avss cparasitic c=2f
xw_iptat6    iptat6    avss cparasitic c=2f
xw_iptat7    iptat7    avss cparasitic c=2f
xw_iztc      iztc      avss cparasitic c=2f
xw_nba       nba       avss cparasitic c=3f
xw_nz        nz        avss cparasitic c=6f
xw_su        su        avss cparasitic c=4f
xw_tap_cm    tap_cm    avss cparasitic c=4f
xw_tap_hi    tap_hi    avss cparasitic c=4f
xw_tap_lo    tap_lo    avss cparasitic c=4f
xw_vbn       vbn       avss cparasitic c=14f
xw_vbn2      vbn2      avss cparasitic c=18f
xw_vbp       vbp       avss cparasitic c=18f
xw_vbz       vbz       avss cparasitic c=8f
xw_vcal_hi   vcal_hi   avss cparasitic c=4f
xw_vcal_lo   vcal_lo   avss cparasitic c=4f
xw_vcm_ref   vcm_ref   avss cparasitic c=4f
.ends bias_ptat

* ----------------------------------------------------------------------
* Unity-gain reference buffer
* ----------------------------------------------------------------------
* npn input pair into 1:ratio output mirrors, so the output gm is
* ratio x 0.39 mS and the slew is ratio x 20 uA both ways. The output
* capacitance is the dominant pole.
.subckt bias_ptat_buffer avdd avss vbn2 in out ratio=5
xmn_t     tail    vbn2    avss   avss  sg13_hv_nmos w=16u  l=4u  ng=4  $ 20 uA tail
xq_in     nb      in      tail   avss  npn13G2 Nx=1
xq_fb     na      out     tail   avss  npn13G2 Nx=1
xmp_a     na      na      avdd   avdd  sg13_hv_pmos w=8u   l=1u  ng=2
xmp_a2    nd      na      avdd   avdd  sg13_hv_pmos w=8u   l=1u  ng=2
xmn_d     nd      nd      avss   avss  sg13_hv_nmos w=4u   l=1u
xmn_o     out     nd      avss   avss  sg13_hv_nmos w={4u*ratio} l=1u ng={ratio}
xmp_b     nb      nb      avdd   avdd  sg13_hv_pmos w=8u   l=1u  ng=2
xmp_o     out     nb      avdd   avdd  sg13_hv_pmos w={8u*ratio} l=1u ng={2*ratio}
xc_out    out     avss                 cap_cmim w=80u l=80u              $ 9.6 pF

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xw_na        na        avss cparasitic c=4f
xw_nb        nb        avss cparasitic c=4f
xw_nd        nd        avss cparasitic c=4f
xw_tail      tail      avss cparasitic c=3f
.ends bias_ptat_buffer
