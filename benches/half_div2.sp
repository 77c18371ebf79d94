* half_div2 bench, buffer and toggle modes at the fb path's top rate
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
* Typical models for a hand run, with the kit's .spiceinit beside the
* deck. The other corners take mos_ss, cap_wcs, 105 C and dvdd=1.14, or
* mos_ff, cap_bcs, -40 C and dvdd=1.26.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param dvdd=1.2
.include ../spice/half_div2.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* 260 MHz is the TSPC output at the oscillator's top band with N = 24.
.param fin=260meg  half=1
.param period={1/fin}  edge=100p

vdvdd    dvdd    0  {dvdd}
vhalf    half    0  {half*dvdd}
vclk     clksrc  0  pulse(0 {dvdd} 1n {edge} {edge} {period/2-edge} {period})

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* The input comes through a copy of the TSPC's output driver.
xsn      clkb    clksrc 0    0    sg13_lv_nmos w=1u   l=0.13u
xsp      clkb    clksrc dvdd dvdd sg13_lv_pmos w=2u   l=0.13u
xdn      in      clkb   0    0    sg13_lv_nmos w=1u   l=0.13u
xdp      in      clkb   dvdd dvdd sg13_lv_pmos w=2u   l=0.13u
xw_in    in      0      cparasitic c=10f

xdut     dvdd 0 in half out half_div2

* pfd gates on fb, pll_ctrl's input and their wires
xlpa     lda     out    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna     lda     out    0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb     ldb     out    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb     ldb     out    0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpc     ldc     out    dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnc     ldc     out    0    0    sg13_lv_nmos w=0.5u l=0.13u
xw_out   out     0      cparasitic c=20f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* out's period is one input period with half low and two with half
* high, its high time half of that, and the delay is taken from the
* input edge that starts the output edge.
.meas tran out_period  trig v(out) val={dvdd/2} rise=3 targ v(out) val={dvdd/2} rise=4
.meas tran out_high    trig v(out) val={dvdd/2} rise=3 targ v(out) val={dvdd/2} fall=3
.meas tran in_to_out   trig v(in)  val={dvdd/2} rise={4 + 3*half} targ v(out) val={dvdd/2} rise=4
.meas tran out_rise    trig v(out) val={0.1*dvdd} rise=4 targ v(out) val={0.9*dvdd} rise=4

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap
.tran 2p {1n + 12*period}
.end
