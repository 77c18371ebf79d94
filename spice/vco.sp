* ----------------------------------------------------------------------
* vco.sp   Delay-interpolating CML ring oscillator with band DAC
* ----------------------------------------------------------------------
.subckt vco avdd avss vctrl_p vctrl_m band5 band4 band3 band2 band1 band0 iptat vco_p vco_m
+ bypass

* ----------------------------------------------------------------------
* Reference input and low-pass
* ----------------------------------------------------------------------
xp_ref  iptat iptat avdd avdd sg13_hv_pmos w=26u l=4u ng=26   $ 13 units of 1.54 uA, two fingers a unit for a low Vsd,sat under the DAC
xr_flt  iptat fg avss rhigh w=0.5u l=74u                      $ 240 kohm with the 10 pF below, pole at 66 kHz
xc_flt  fg avdd cap_cmim w=82u l=82u                          $ 10 pF
xp_byp  fg xbyp iptat avdd sg13_hv_pmos w=2u l=0.45u ng=1     $ shorts the filter resistor while bypass is high

* ----------------------------------------------------------------------
* Band DAC
* ----------------------------------------------------------------------
xdac    avdd avss band5 band4 band3 band2 band1 band0 fg vm vco_band_dac

* bypass level shifter, as the band bits' shifters
xn_lsb  xbyp bypass avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xp_lsb  xbyp avss   avdd avdd sg13_hv_pmos w=0.5u l=20u ng=1

* tail master
xq_m    mc  vb  md1  avss npn13G2 Nx=1                        $ half of a unit tail, base from xn_ha
xq_mc   vm  vm  mc   avss npn13G2 Nx=1                        $ takes a diode drop off xq_m's Vce, which the follower would set near 1.65 V, over the model's 1.6 V
xr_m1   md1 md2 avss rppd w=1u l=2.6u                         $ two tail resistors in series
xr_m2   md2 avss avss rppd w=1u l=2.6u
xc_vm   vm  avss cap_cmim w=18u l=18u                         $ 0.5 pF, dominant pole of the master loop with bypass low

* ----------------------------------------------------------------------
* Tail line helper and low-pass
* ----------------------------------------------------------------------
* Both base lines hang from sg13_hv followers, so the DAC current reaches
* the master whole and no filter resistor carries base current. xn_hb is
* ten copies of xn_ha with ten times its sink, as the ring holds ten times
* the master's and replica's tail units, so both lines sit at one voltage.
xn_ha   avdd vm   vb   avss sg13_hv_nmos w=20u l=1u ng=5      $ master and replica bases, 3 units, wide for a low Vgs under the DAC
xr_ha   vb   avss avss rppd w=0.5u l=180u                     $ 95 kohm, 10 uA sink
xn_hb   avdd vmf  vt   avss sg13_hv_nmos w=200u l=1u ng=50    $ ring bases, 30 units
xr_hb   vt   avss avss rppd w=5u l=180u                       $ 9.5 kohm, 100 uA sink
xc_vt   vt   avss cap_cmim w=36u l=36u                        $ 2 pF holds the ring's bases against kickback

* The ring's copy is filtered at 20 kHz, far below the loop bandwidth.
* While bypass is high xc_vmf hangs on vm, so it is kept small for the
* master loop to settle a band step within 80 ns. The switch's channel
* charge lands on vm, which the master loop holds, and the dummy takes
* back what reaches vmf.
xr_vmf  vm   vmf  avss rhigh w=0.5u l=2470u                   $ 8 Mohm, 20 kHz with xc_vmf
xc_vmf  vmf  avss cap_cmim w=26u l=26u                        $ 1 pF, so the master loop sees about 2.5 pF in bypass
xp_vmf  vm   xbyp vmf avdd sg13_hv_pmos w=8u l=0.45u ng=2     $ about 1 kohm, 1 ns with xc_vmf
xp_vmd  vmf  byph vmf avdd sg13_hv_pmos w=4u l=0.45u ng=1     $ dummy, half the switch

* ----------------------------------------------------------------------
* Fixed current line
* ----------------------------------------------------------------------
xp_fix  vs  fg  avdd avdd sg13_hv_pmos w=26u l=4u ng=26       $ 20 uA
xq_vs   vs  vs  sd   avss npn13G2 Nx=1
xr_vs   sd  avss avss rppd w=0.5u l=19u                       $ 10 kohm, 0.2 V
xc_vs   vs  avss cap_cmim w=26u l=26u

* ----------------------------------------------------------------------
* Swing reference
* ----------------------------------------------------------------------
* The swing is a PTAT share plus a share that xr_sup draws from AVDD, both
* in rppd, so it is free of sheet resistance. The AVDD share is flat over
* temperature and nulls the frequency's slope there, since a PTAT swing
* alone slows the ring when hot. It also grows with AVDD, which cancels
* the rise of the band currents with the supply.
xq_sw   vref vs  swd  avss npn13G2 Nx=1                       $ 20 uA PTAT share, 0.19 V
xr_swd  swd avss avss rppd w=0.5u l=19u
xr_sw   avdd vref avss rppd w=0.5u l=23.4u                    $ 12 kohm, 0.3 V below AVDD with both shares
xr_sup  vref avss avss rppd w=0.5u l=850u                     $ 440 kohm, 5 uA from AVDD, a fifth, as the node capacitors are flat over temperature

* ----------------------------------------------------------------------
* Replica and swing OTA
* ----------------------------------------------------------------------
* replica half cell
xm_r    rep vg   avdd avdd sg13_hv_pmos w=12u l=0.45u ng=6    $ same load as a ring cell
xq_r    rep avdd rt   avss npn13G2 Nx=1
xq_rt   rt  vb   rtd  avss npn13G2 Nx=2
xr_rt   rtd avss avss rppd w=1u l=2.6u

* level shift to the OTA
xq_er   avdd rep  reps avss npn13G2 Nx=1
xq_es   reps vs   erd  avss npn13G2 Nx=1
xr_es   erd avss avss rppd w=0.5u l=19u
xq_ef   avdd vref refs avss npn13G2 Nx=1
xq_fs   refs vs   efd  avss npn13G2 Nx=1
xr_fs   efd avss avss rppd w=0.5u l=19u

* input pair
xq_aa   na   refs at  avss npn13G2 Nx=1
xq_ab   nb   reps at  avss npn13G2 Nx=1
xq_at   at   vs   atd avss npn13G2 Nx=1                       $ 20 uA tail
xr_at   atd avss avss rppd w=0.5u l=19u

* While bypass is high vg also carries xc_vgf, so nine more tails raise
* the OTA's transconductance and slew with the capacitance. The boost is
* switched at its base, so with bypass low it is fully off and none of its
* nodes hangs on a leak.
xq_ax   at   axb  axd avss npn13G2 Nx=9                       $ 180 uA more while bypass is high
xr_ax   axd  avss avss rppd w=4.5u l=19u                      $ 1.1 kohm, nine tails' degeneration
xn_ax   vs   byph axb avss sg13_hv_nmos w=2u l=0.45u ng=1     $ passes the fixed line to the boost's base while bypass is high
xn_axo  axb  xbyp avss avss sg13_hv_nmos w=0.5u l=20u ng=1    $ holds the boost's base at AVSS while bypass is low, weak so that it draws little from the fixed line before xn_ax opens

* The output mirrors source and sink up to 10 uA into vg, which holds the
* gate anywhere from 0.1 V to AVDD - 0.3 V. Their saturation voltages
* near 0.2 V set both ends of that range.
xp_na   na   na   avdd avdd sg13_hv_pmos w=16u l=1u ng=4
xp_nb   nb   nb   avdd avdd sg13_hv_pmos w=16u l=1u ng=4
xp_up   vg   nb   avdd avdd sg13_hv_pmos w=16u l=1u ng=4      $ pull-up follows the replica side
xp_nc   nc   na   avdd avdd sg13_hv_pmos w=16u l=1u ng=4
xn_nc   nc   nc   avss avss sg13_hv_nmos w=8u l=1u ng=2
xn_dn   vg   nc   avss avss sg13_hv_nmos w=8u l=1u ng=2       $ pull-down follows the reference side
xc_vg   vg   avdd cap_cmim w=26u l=26u                        $ 1 pF integrates the OTA current, to AVDD as the loads' sources

* ----------------------------------------------------------------------
* Load gate low-pass
* ----------------------------------------------------------------------
* The replica keeps the unfiltered vg, so the swing loop is unchanged.
* xc_vgf returns to AVDD, so AVDD ripple does not reach the loads' gate
* drive. vg runs from 0.1 V to AVDD - 0.4 V, so the bypass is a full
* transmission gate.
xr_vgf  vg   vgf  avss rhigh w=0.5u l=353u                    $ 1.14 Mohm, 20 kHz with xc_vgf
xc_vgf  vgf  avdd cap_cmim w=69u l=69u                        $ 7 pF, above the 6.5 pF that fp/C asks at 20 kHz, and small for the swing loop in bypass
xp_vgf  vg   xbyp vgf  avdd sg13_hv_pmos w=16u l=0.45u ng=4    $ with xn_vgf shorts xr_vgf while bypass is high
xn_vgf  vg   byph vgf  avss sg13_hv_nmos w=16u l=0.45u ng=4    $ about 0.3 kohm together, 2 ns with xc_vgf
xp_bi   byph xbyp avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1    $ bypass high at AVDD level
xn_bi   byph xbyp avss avss sg13_hv_nmos w=1u l=0.45u ng=1

* ----------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------
* The mixer output enters the first cell crossed, which gives the ring its
* net inversion on both paths.
* The mixer and the cells both paths share carry nearly all of the ring's
* impulse sensitivity, so they get the current.
xmix    avdd avss n3_p n3_m n6_p n6_m mx_p mx_m vctrl_p vctrl_m vgf vt vco_mixer units=3
xd1     avdd avss mx_m mx_p n1_p n1_m vgf vt vco_delay units=3
xd2     avdd avss n1_p n1_m n2_p n2_m vgf vt vco_delay units=3
xd3     avdd avss n2_p n2_m n3_p n3_m vgf vt vco_delay units=3
xd4     avdd avss n3_p n3_m n4_p n4_m vgf vt vco_delay
xd5     avdd avss n4_p n4_m n5_p n5_m vgf vt vco_delay
xd6     avdd avss n5_p n5_m n6_p n6_m vgf vt vco_delay

* node loads
* Each three-unit node gets the wiring of two more units, so that its
* time constant stays that of one unit and the bands keep their span. The
* charge per swing, which sets the white phase noise, grows with it.
xc_mxp  mx_p avss cap_cmim w=4u l=4u                          $ 24 fF, two units of wire and pins
xc_mxm  mx_m avss cap_cmim w=4u l=4u
xc_n1p  n1_p avss cap_cmim w=4u l=4u
xc_n1m  n1_m avss cap_cmim w=4u l=4u
xc_n2p  n2_p avss cap_cmim w=4u l=4u
xc_n2m  n2_m avss cap_cmim w=4u l=4u
xc_n3p  n3_p avss cap_cmim w=4u l=4u
xc_n3m  n3_m avss cap_cmim w=4u l=4u

* ----------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------
xq_bp   bo_m n6_p bt  avss npn13G2 Nx=1
xq_bm   bo_p n6_m bt  avss npn13G2 Nx=1
xr_bp   avdd bo_p avss rppd w=1u l=3u                         $ 845 ohm, 300 mV at 0.36 mA
xr_bm   avdd bo_m avss rppd w=1u l=3u
xq_bt   bt   vs   btd avss npn13G2 Nx=8                       $ 18 times the fixed line
xr_bt   btd  avss avss rppd w=2u l=3.5u                       $ 490 ohm

* emitter followers
* Four devices a side, because each npn13G2 draws its own offset and the
* followers' offset moves the clock's crossing, which div2_quad turns into
* I/Q skew.
xq_fp1  avdd bo_p vco_p avss npn13G2 Nx=1
xq_fp2  avdd bo_p vco_p avss npn13G2 Nx=1
xq_fp3  avdd bo_p vco_p avss npn13G2 Nx=1
xq_fp4  avdd bo_p vco_p avss npn13G2 Nx=1
xq_fm1  avdd bo_m vco_m avss npn13G2 Nx=1
xq_fm2  avdd bo_m vco_m avss npn13G2 Nx=1
xq_fm3  avdd bo_m vco_m avss npn13G2 Nx=1
xq_fm4  avdd bo_m vco_m avss npn13G2 Nx=1
xr_fp   vco_p avss avss rppd w=2u l=25.2u                     $ 3.3 kohm, 0.45 mA at 1.5 V, four times the area for matching
xr_fm   vco_m avss avss rppd w=2u l=25.2u


* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
xw_iptat   iptat    avss cparasitic c=4f
xw_fg      fg       avss cparasitic c=10f
xw_xbyp    xbyp     avss cparasitic c=5f
xw_bypass  bypass   avss cparasitic c=2f
xw_vm      vm       avss cparasitic c=8f
xw_vb      vb       avss cparasitic c=6f
xw_vmf     vmf      avss cparasitic c=4f
xw_vt      vt       avss cparasitic c=20f
xw_vgf     vgf      avss cparasitic c=17f
xw_byph    byph     avss cparasitic c=5f
xw_axd     axd      avss cparasitic c=2f
xw_axb     axb      avss cparasitic c=2f
xw_md1     md1      avss cparasitic c=2f
xw_mc      mc       avss cparasitic c=2f
xw_md2     md2      avss cparasitic c=2f
xw_vs      vs       avss cparasitic c=9f
xw_sd      sd       avss cparasitic c=2f
xw_vref    vref     avss cparasitic c=4f
xw_swd     swd      avss cparasitic c=2f
xw_rep     rep      avss cparasitic c=3f
xw_vg      vg       avss cparasitic c=6f
xw_rt      rt       avss cparasitic c=2f
xw_rtd     rtd      avss cparasitic c=2f
xw_reps    reps     avss cparasitic c=3f
xw_erd     erd      avss cparasitic c=2f
xw_refs    refs     avss cparasitic c=3f
xw_efd     efd      avss cparasitic c=2f
xw_at      at       avss cparasitic c=3f
xw_na      na       avss cparasitic c=4f
xw_nb      nb       avss cparasitic c=4f
xw_nc      nc       avss cparasitic c=3f
xw_atd     atd      avss cparasitic c=2f
xw_n3_p    n3_p     avss cparasitic c=10f
xw_n3_m    n3_m     avss cparasitic c=10f
xw_n6_p    n6_p     avss cparasitic c=11f
xw_n6_m    n6_m     avss cparasitic c=11f
xw_mx_p    mx_p     avss cparasitic c=10f
xw_mx_m    mx_m     avss cparasitic c=10f
xw_n1_p    n1_p     avss cparasitic c=10f
xw_n1_m    n1_m     avss cparasitic c=10f
xw_n2_p    n2_p     avss cparasitic c=10f
xw_n2_m    n2_m     avss cparasitic c=10f
xw_n4_p    n4_p     avss cparasitic c=10f
xw_n4_m    n4_m     avss cparasitic c=10f
xw_n5_p    n5_p     avss cparasitic c=10f
xw_n5_m    n5_m     avss cparasitic c=10f
xw_bo_m    bo_m     avss cparasitic c=6f
xw_bt      bt       avss cparasitic c=3f
xw_bo_p    bo_p     avss cparasitic c=6f
xw_btd     btd      avss cparasitic c=2f
xw_vco_p   vco_p    avss cparasitic c=5f
xw_vco_m   vco_m    avss cparasitic c=5f
.ends vco
