* ----------------------------------------------------------------------
* half_div2.sp   DVDD buffer or toggle divider, chosen by half
* ----------------------------------------------------------------------
.subckt half_div2 dvdd dvss in half out

* ----------------------------------------------------------------------
* Mode and clock gate
* ----------------------------------------------------------------------
* With half low the gate holds ck low, so the flip-flop keeps a static
* state and draws no switching current in integer mode.
xnh      halfb  half   dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ static, minimum drive
xph      halfb  half   dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnc1     ckb    in     c1     dvss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ two in series, width doubled
xnc2     c1     half   dvss   dvss  sg13_lv_nmos w=1u   l=0.13u ng=1
xpc1     ckb    in     dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xpc2     ckb    half   dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnc3     ck     ckb    dvss   dvss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ drives four pass gates
xpc3     ck     ckb    dvdd   dvdd  sg13_lv_pmos w=2u   l=0.13u ng=1

* ----------------------------------------------------------------------
* Toggle flip-flop
* ----------------------------------------------------------------------
* Static master and slave with clocked feedback. d is the inverse of q,
* so q toggles on every rising edge of in while half is high.
xnm1     d      ckb    ma     dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ master pass gate, open while ck is low
xpm1     d      ck     ma     dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnm2     mb     ma     dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum, one pass gate and one inverter to drive
xpm2     mb     ma     dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnm3     mf     mb     dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpm3     mf     mb     dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnm4     mf     ck     ma     dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ master feedback, closed while ck is high
xpm4     mf     ckb    ma     dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xns1     mb     ck     sa     dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ slave pass gate, open while ck is high
xps1     mb     ckb    sa     dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xns2     q      sa     dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ three gates on q, minimum is enough at 260 MHz
xps2     q      sa     dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xns3     sf     q      dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xps3     sf     q      dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xns4     sf     ckb    sa     dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ slave feedback, closed while ck is low
xps4     sf     ck     sa     dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnd      d      q      dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd      d      q      dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------
* Output select
* ----------------------------------------------------------------------
* x = in while half is low, q while it is high. The moving input of
* each nand sits next to its output.
xna1     a      in     na     dvss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ two in series, width doubled
xna2     na     halfb  dvss   dvss  sg13_lv_nmos w=1u   l=0.13u ng=1
xpa1     a      in     dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xpa2     a      halfb  dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnb1     b      q      nb     dvss  sg13_lv_nmos w=1u   l=0.13u ng=1
xnb2     nb     half   dvss   dvss  sg13_lv_nmos w=1u   l=0.13u ng=1
xpb1     b      q      dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xpb2     b      half   dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnx1     x      a      nx     dvss  sg13_lv_nmos w=1u   l=0.13u ng=1
xnx2     nx     b      dvss   dvss  sg13_lv_nmos w=1u   l=0.13u ng=1
xpx1     x      a      dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xpx2     x      b      dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------
xno1     xb     x      dvss   dvss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ fanout of two into the driver
xpo1     xb     x      dvdd   dvdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xno2     out    xb     dvss   dvss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ 30 fF of route, pfd and pll_ctrl gates in 84 ps (10 to 90%) at typical
xpo2     out    xb     dvdd   dvdd  sg13_lv_pmos w=4u   l=0.13u ng=1  $ twice the nmos, threshold near DVDD/2 keeps the duty

* ----------------------------------------------------------------------
* Estimated wire load
* ----------------------------------------------------------------------
xw1      in     dvss   cparasitic c=4f
xw2      half   dvss   cparasitic c=6f
xw3      halfb  dvss   cparasitic c=4f
xw4      ckb    dvss   cparasitic c=9f
xw5      c1     dvss   cparasitic c=2f
xw6      ck     dvss   cparasitic c=6f
xw7      d      dvss   cparasitic c=4f
xw8      ma     dvss   cparasitic c=6f
xw9      mb     dvss   cparasitic c=6f
xw10     mf     dvss   cparasitic c=4f
xw11     sa     dvss   cparasitic c=6f
xw12     q      dvss   cparasitic c=8f
xw13     sf     dvss   cparasitic c=4f
xw14     a      dvss   cparasitic c=5f
xw15     na     dvss   cparasitic c=2f
xw16     b      dvss   cparasitic c=5f
xw17     nb     dvss   cparasitic c=2f
xw18     x      dvss   cparasitic c=5f
xw19     nx     dvss   cparasitic c=2f
xw20     xb     dvss   cparasitic c=4f
xw21     out    dvss   cparasitic c=2f
.ends half_div2
