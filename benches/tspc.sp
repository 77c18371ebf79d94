* tspc_div678 self-correction bench
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
* Typical models for a hand run, with the kit's .spiceinit beside the deck.
* benches/tspc_bench.py puts the corner's models and cells here instead.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param dvdd=1.2
.include ../spice/tspc_div678.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param period=1.25n  nsel1=0  nsel0=0
.param edge={period/8}

vdvdd    dvdd    0  {dvdd}
vnsel1   nsel1   0  dc {nsel1*dvdd}
vnsel0   nsel0   0  dc {nsel0*dvdd}
vrst     rst     0  0
vclk     clksrc  0  pulse(0 {dvdd} {period/2} {edge} {edge} {period/2-edge} {period})

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* One divider for each starting state, numbered q3 q2 q1 q0 in binary.
* Each has its own 400 ohm source, about the on-resistance of the cml2cmos
* output stage, so that the dividers do not load one another's clock.
rclk0   clksrc  clk0    400
rclk1   clksrc  clk1    400
rclk2   clksrc  clk2    400
rclk3   clksrc  clk3    400
rclk4   clksrc  clk4    400
rclk5   clksrc  clk5    400
rclk6   clksrc  clk6    400
rclk7   clksrc  clk7    400
rclk8   clksrc  clk8    400
rclk9   clksrc  clk9    400
rclk10  clksrc  clk10   400
rclk11  clksrc  clk11   400
rclk12  clksrc  clk12   400
rclk13  clksrc  clk13   400
rclk14  clksrc  clk14   400
rclk15  clksrc  clk15   400

xtspc0   dvdd 0 clk0   nsel1 nsel0 rst fb0   tspc_div678
xtspc1   dvdd 0 clk1   nsel1 nsel0 rst fb1   tspc_div678
xtspc2   dvdd 0 clk2   nsel1 nsel0 rst fb2   tspc_div678
xtspc3   dvdd 0 clk3   nsel1 nsel0 rst fb3   tspc_div678
xtspc4   dvdd 0 clk4   nsel1 nsel0 rst fb4   tspc_div678
xtspc5   dvdd 0 clk5   nsel1 nsel0 rst fb5   tspc_div678
xtspc6   dvdd 0 clk6   nsel1 nsel0 rst fb6   tspc_div678
xtspc7   dvdd 0 clk7   nsel1 nsel0 rst fb7   tspc_div678
xtspc8   dvdd 0 clk8   nsel1 nsel0 rst fb8   tspc_div678
xtspc9   dvdd 0 clk9   nsel1 nsel0 rst fb9   tspc_div678
xtspc10  dvdd 0 clk10  nsel1 nsel0 rst fb10  tspc_div678
xtspc11  dvdd 0 clk11  nsel1 nsel0 rst fb11  tspc_div678
xtspc12  dvdd 0 clk12  nsel1 nsel0 rst fb12  tspc_div678
xtspc13  dvdd 0 clk13  nsel1 nsel0 rst fb13  tspc_div678
xtspc14  dvdd 0 clk14  nsel1 nsel0 rst fb14  tspc_div678
xtspc15  dvdd 0 clk15  nsel1 nsel0 rst fb15  tspc_div678

* fb load, the two gates of the pfd that fb drives
xlpa0   lda0   fb0   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna0   lda0   fb0   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb0   ldb0   fb0   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb0   ldb0   fb0   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa1   lda1   fb1   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna1   lda1   fb1   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb1   ldb1   fb1   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb1   ldb1   fb1   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa2   lda2   fb2   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna2   lda2   fb2   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb2   ldb2   fb2   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb2   ldb2   fb2   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa3   lda3   fb3   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna3   lda3   fb3   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb3   ldb3   fb3   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb3   ldb3   fb3   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa4   lda4   fb4   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna4   lda4   fb4   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb4   ldb4   fb4   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb4   ldb4   fb4   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa5   lda5   fb5   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna5   lda5   fb5   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb5   ldb5   fb5   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb5   ldb5   fb5   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa6   lda6   fb6   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna6   lda6   fb6   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb6   ldb6   fb6   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb6   ldb6   fb6   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa7   lda7   fb7   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna7   lda7   fb7   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb7   ldb7   fb7   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb7   ldb7   fb7   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa8   lda8   fb8   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna8   lda8   fb8   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb8   ldb8   fb8   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb8   ldb8   fb8   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa9   lda9   fb9   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna9   lda9   fb9   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb9   ldb9   fb9   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb9   ldb9   fb9   0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa10  lda10  fb10  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna10  lda10  fb10  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb10  ldb10  fb10  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb10  ldb10  fb10  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa11  lda11  fb11  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna11  lda11  fb11  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb11  ldb11  fb11  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb11  ldb11  fb11  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa12  lda12  fb12  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna12  lda12  fb12  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb12  ldb12  fb12  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb12  ldb12  fb12  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa13  lda13  fb13  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna13  lda13  fb13  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb13  ldb13  fb13  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb13  ldb13  fb13  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa14  lda14  fb14  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna14  lda14  fb14  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb14  ldb14  fb14  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb14  ldb14  fb14  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpa15  lda15  fb15  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlna15  lda15  fb15  0    0    sg13_lv_nmos w=1.5u l=0.13u
xlpb15  ldb15  fb15  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u
xlnb15  ldb15  fb15  0    0    sg13_lv_nmos w=1.5u l=0.13u

* wire load, 10 fF between cells and the pfd's own 4 fF on fb
xwc0    clk0   0 cparasitic c=10f
xwc1    clk1   0 cparasitic c=10f
xwc2    clk2   0 cparasitic c=10f
xwc3    clk3   0 cparasitic c=10f
xwc4    clk4   0 cparasitic c=10f
xwc5    clk5   0 cparasitic c=10f
xwc6    clk6   0 cparasitic c=10f
xwc7    clk7   0 cparasitic c=10f
xwc8    clk8   0 cparasitic c=10f
xwc9    clk9   0 cparasitic c=10f
xwc10   clk10  0 cparasitic c=10f
xwc11   clk11  0 cparasitic c=10f
xwc12   clk12  0 cparasitic c=10f
xwc13   clk13  0 cparasitic c=10f
xwc14   clk14  0 cparasitic c=10f
xwc15   clk15  0 cparasitic c=10f
xwf0    fb0    0 cparasitic c=14f
xwf1    fb1    0 cparasitic c=14f
xwf2    fb2    0 cparasitic c=14f
xwf3    fb3    0 cparasitic c=14f
xwf4    fb4    0 cparasitic c=14f
xwf5    fb5    0 cparasitic c=14f
xwf6    fb6    0 cparasitic c=14f
xwf7    fb7    0 cparasitic c=14f
xwf8    fb8    0 cparasitic c=14f
xwf9    fb9    0 cparasitic c=14f
xwf10   fb10   0 cparasitic c=14f
xwf11   fb11   0 cparasitic c=14f
xwf12   fb12   0 cparasitic c=14f
xwf13   fb13   0 cparasitic c=14f
xwf14   fb14   0 cparasitic c=14f
xwf15   fb15   0 cparasitic c=14f

* starting states, set on q and qb of every flip-flop
.ic v(xtspc0.q0)={0*dvdd} v(xtspc0.qb0)={1*dvdd} v(xtspc0.q1)={0*dvdd} v(xtspc0.qb1)={1*dvdd}
+   v(xtspc0.q2)={0*dvdd} v(xtspc0.qb2)={1*dvdd} v(xtspc0.q3)={0*dvdd} v(xtspc0.qb3)={1*dvdd}
.ic v(xtspc1.q0)={1*dvdd} v(xtspc1.qb0)={0*dvdd} v(xtspc1.q1)={0*dvdd} v(xtspc1.qb1)={1*dvdd}
+   v(xtspc1.q2)={0*dvdd} v(xtspc1.qb2)={1*dvdd} v(xtspc1.q3)={0*dvdd} v(xtspc1.qb3)={1*dvdd}
.ic v(xtspc2.q0)={0*dvdd} v(xtspc2.qb0)={1*dvdd} v(xtspc2.q1)={1*dvdd} v(xtspc2.qb1)={0*dvdd}
+   v(xtspc2.q2)={0*dvdd} v(xtspc2.qb2)={1*dvdd} v(xtspc2.q3)={0*dvdd} v(xtspc2.qb3)={1*dvdd}
.ic v(xtspc3.q0)={1*dvdd} v(xtspc3.qb0)={0*dvdd} v(xtspc3.q1)={1*dvdd} v(xtspc3.qb1)={0*dvdd}
+   v(xtspc3.q2)={0*dvdd} v(xtspc3.qb2)={1*dvdd} v(xtspc3.q3)={0*dvdd} v(xtspc3.qb3)={1*dvdd}
.ic v(xtspc4.q0)={0*dvdd} v(xtspc4.qb0)={1*dvdd} v(xtspc4.q1)={0*dvdd} v(xtspc4.qb1)={1*dvdd}
+   v(xtspc4.q2)={1*dvdd} v(xtspc4.qb2)={0*dvdd} v(xtspc4.q3)={0*dvdd} v(xtspc4.qb3)={1*dvdd}
.ic v(xtspc5.q0)={1*dvdd} v(xtspc5.qb0)={0*dvdd} v(xtspc5.q1)={0*dvdd} v(xtspc5.qb1)={1*dvdd}
+   v(xtspc5.q2)={1*dvdd} v(xtspc5.qb2)={0*dvdd} v(xtspc5.q3)={0*dvdd} v(xtspc5.qb3)={1*dvdd}
.ic v(xtspc6.q0)={0*dvdd} v(xtspc6.qb0)={1*dvdd} v(xtspc6.q1)={1*dvdd} v(xtspc6.qb1)={0*dvdd}
+   v(xtspc6.q2)={1*dvdd} v(xtspc6.qb2)={0*dvdd} v(xtspc6.q3)={0*dvdd} v(xtspc6.qb3)={1*dvdd}
.ic v(xtspc7.q0)={1*dvdd} v(xtspc7.qb0)={0*dvdd} v(xtspc7.q1)={1*dvdd} v(xtspc7.qb1)={0*dvdd}
+   v(xtspc7.q2)={1*dvdd} v(xtspc7.qb2)={0*dvdd} v(xtspc7.q3)={0*dvdd} v(xtspc7.qb3)={1*dvdd}
.ic v(xtspc8.q0)={0*dvdd} v(xtspc8.qb0)={1*dvdd} v(xtspc8.q1)={0*dvdd} v(xtspc8.qb1)={1*dvdd}
+   v(xtspc8.q2)={0*dvdd} v(xtspc8.qb2)={1*dvdd} v(xtspc8.q3)={1*dvdd} v(xtspc8.qb3)={0*dvdd}
.ic v(xtspc9.q0)={1*dvdd} v(xtspc9.qb0)={0*dvdd} v(xtspc9.q1)={0*dvdd} v(xtspc9.qb1)={1*dvdd}
+   v(xtspc9.q2)={0*dvdd} v(xtspc9.qb2)={1*dvdd} v(xtspc9.q3)={1*dvdd} v(xtspc9.qb3)={0*dvdd}
.ic v(xtspc10.q0)={0*dvdd} v(xtspc10.qb0)={1*dvdd} v(xtspc10.q1)={1*dvdd} v(xtspc10.qb1)={0*dvdd}
+   v(xtspc10.q2)={0*dvdd} v(xtspc10.qb2)={1*dvdd} v(xtspc10.q3)={1*dvdd} v(xtspc10.qb3)={0*dvdd}
.ic v(xtspc11.q0)={1*dvdd} v(xtspc11.qb0)={0*dvdd} v(xtspc11.q1)={1*dvdd} v(xtspc11.qb1)={0*dvdd}
+   v(xtspc11.q2)={0*dvdd} v(xtspc11.qb2)={1*dvdd} v(xtspc11.q3)={1*dvdd} v(xtspc11.qb3)={0*dvdd}
.ic v(xtspc12.q0)={0*dvdd} v(xtspc12.qb0)={1*dvdd} v(xtspc12.q1)={0*dvdd} v(xtspc12.qb1)={1*dvdd}
+   v(xtspc12.q2)={1*dvdd} v(xtspc12.qb2)={0*dvdd} v(xtspc12.q3)={1*dvdd} v(xtspc12.qb3)={0*dvdd}
.ic v(xtspc13.q0)={1*dvdd} v(xtspc13.qb0)={0*dvdd} v(xtspc13.q1)={0*dvdd} v(xtspc13.qb1)={1*dvdd}
+   v(xtspc13.q2)={1*dvdd} v(xtspc13.qb2)={0*dvdd} v(xtspc13.q3)={1*dvdd} v(xtspc13.qb3)={0*dvdd}
.ic v(xtspc14.q0)={0*dvdd} v(xtspc14.qb0)={1*dvdd} v(xtspc14.q1)={1*dvdd} v(xtspc14.qb1)={0*dvdd}
+   v(xtspc14.q2)={1*dvdd} v(xtspc14.qb2)={0*dvdd} v(xtspc14.q3)={1*dvdd} v(xtspc14.qb3)={0*dvdd}
.ic v(xtspc15.q0)={1*dvdd} v(xtspc15.qb0)={0*dvdd} v(xtspc15.q1)={1*dvdd} v(xtspc15.qb1)={0*dvdd}
+   v(xtspc15.q2)={1*dvdd} v(xtspc15.qb2)={0*dvdd} v(xtspc15.q3)={1*dvdd} v(xtspc15.qb3)={0*dvdd}

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* The clock edges in each fb period after the sixteenth clock edge are
* counted from the raw file by benches/tspc_bench.py.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
* The dynamic nodes float at DC, so every node gets a 1 Gohm shunt.
* Every case needed gmin stepping for its operating point at typical, so
* noopiter skips the plain Newton attempt.
.option method=trap klu rshunt=1e9 noopiter
.save v(clk0) v(fb0) v(clk1) v(fb1) v(clk2) v(fb2) v(clk3) v(fb3)
.save v(clk4) v(fb4) v(clk5) v(fb5) v(clk6) v(fb6) v(clk7) v(fb7)
.save v(clk8) v(fb8) v(clk9) v(fb9) v(clk10) v(fb10) v(clk11) v(fb11)
.save v(clk12) v(fb12) v(clk13) v(fb13) v(clk14) v(fb14) v(clk15) v(fb15)
* One transient a clock and ratio, each with its own operating point,
* all in one ngspice session to parse the deck once. A hand run does the
* first case only (800 MHz, divide-by-6: 16 + 3*6 + 4 clocks, 20 steps a
* clock). benches/tspc_bench.py writes every case here.
.control
alter vnsel1 dc = 0
alter vnsel0 dc = 0
tran 62.5p 47.5n
write div6_800mhz.raw
.endc
.end
