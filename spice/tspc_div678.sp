* ----------------------------------------------------------------------
* tspc_div678.sp   TSPC divider by 6, 7 or 8
* ----------------------------------------------------------------------
.subckt tspc_div678 dvdd dvss clk nsel1 nsel0 rst fb

* ----------------------------------------------------------------------
* Reset and ratio decode
* ----------------------------------------------------------------------
xnrst    rstb   rst    dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ static, minimum drive
xprst    rstb   rst    dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xnu2     use2   nsel1  dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpu2     use2   nsel1  dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xnu3a    use3b  nsel1  dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xnu3b    use3b  nsel0  dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpu3a    u3mid  nsel1  dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xpu3b    use3b  nsel0  u3mid  dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xnu3     use3   use3b  dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpu3     use3   use3b  dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------
* Feedback gate
* ----------------------------------------------------------------------
* The four flip-flops form a Johnson ring. d0 takes q2 alone for 6,
* the NOR of q2 and q3 for 7 and q3 alone for 8. The correcting terms
* q1.qb0 and q2.qb1 pull d0 low in every ratio, which breaks the lock-up
* loops of 6 and 8. In each count sequence they are true only where d0 is
* low anyway. rst stays out of this gate, because it clears every q.
xnf2a    d0     q2     f2     dvss  sg13_lv_nmos w=1u l=0.13u ng=1    $ two in series, width doubled
xnf2b    f2     use2   dvss   dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xnf2c    f2     qb1    dvss   dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xnf3a    d0     q3     f3     dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xnf3b    f3     use3   dvss   dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xnf1a    d0     q1     f1     dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xnf1b    f1     qb0    dvss   dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xpf1a    h1     q1     dvdd   dvdd  sg13_lv_pmos w=2.5u l=0.13u ng=1  $ four-high pull-up, 2.5 times the nmos
xpf1b    h1     qb0    dvdd   dvdd  sg13_lv_pmos w=2.5u l=0.13u ng=1
xpf3a    h3     q3     h1     dvdd  sg13_lv_pmos w=2.5u l=0.13u ng=1
xpf3b    h3     use3   h1     dvdd  sg13_lv_pmos w=2.5u l=0.13u ng=1
xpf2b    g2     use2   h3     dvdd  sg13_lv_pmos w=2.5u l=0.13u ng=1
xpf2c    d0     qb1    g2     dvdd  sg13_lv_pmos w=2.5u l=0.13u ng=1
xpf2a    d0     q2     h3     dvdd  sg13_lv_pmos w=2.5u l=0.13u ng=1

* ----------------------------------------------------------------------
* Flip-flop 0
* ----------------------------------------------------------------------
* rst pulls qb high and opens the foot of the output stage, so every q
* is low at once without a clk edge. Release has to come about 40 ps
* before a rising clk edge for that edge to count.
xp0a     x0     d0     dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1    $ input stage, series pair
xp0b     a0     clk    x0     dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xn0a     a0     d0     dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp0c     b0     clk    dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1    $ precharge
xn0b     b0     a0     y0     dvss  sg13_lv_nmos w=1u l=0.13u ng=1    $ evaluates within half a period at slow_hot
xn0c     y0     clk    dvss   dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xp0d     qb0    b0     dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xp0e     qb0    rstb   dvdd   dvdd  sg13_lv_pmos w=0.5u l=0.13u ng=1  $ reset pull-up
xn0d     qb0    clk    z0     dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1  $ three-high stack with the reset foot
xn0e     z0     b0     w0     dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn0f     w0     rstb   dvss   dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn0g     q0     qb0    dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp0g     q0     qb0    dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1    $ q for the next stage and the gate

* ----------------------------------------------------------------------
* Flip-flop 1
* ----------------------------------------------------------------------
xp1a     x1     q0     dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xp1b     a1     clk    x1     dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xn1a     a1     q0     dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1c     b1     clk    dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xn1b     b1     a1     y1     dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xn1c     y1     clk    dvss   dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xp1d     qb1    b1     dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xp1e     qb1    rstb   dvdd   dvdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xn1d     qb1    clk    z1     dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn1e     z1     b1     w1     dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn1f     w1     rstb   dvss   dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn1g     q1     qb1    dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1g     q1     qb1    dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------
* Flip-flop 2
* ----------------------------------------------------------------------
xp2a     x2     q1     dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xp2b     a2     clk    x2     dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xn2a     a2     q1     dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2c     b2     clk    dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xn2b     b2     a2     y2     dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xn2c     y2     clk    dvss   dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xp2d     qb2    b2     dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xp2e     qb2    rstb   dvdd   dvdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xn2d     qb2    clk    z2     dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn2e     z2     b2     w2     dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn2f     w2     rstb   dvss   dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn2g     q2     qb2    dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2g     q2     qb2    dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------
* Flip-flop 3
* ----------------------------------------------------------------------
xp3a     x3     q2     dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xp3b     a3     clk    x3     dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xn3a     a3     q2     dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp3c     b3     clk    dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xn3b     b3     a3     y3     dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xn3c     y3     clk    dvss   dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xp3d     qb3    b3     dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1
xp3e     qb3    rstb   dvdd   dvdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xn3d     qb3    clk    z3     dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn3e     z3     b3     w3     dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn3f     w3     rstb   dvss   dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xn3g     q3     qb3    dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp3g     q3     qb3    dvdd   dvdd  sg13_lv_pmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------
xnfb     fb     qb3    dvss   dvss  sg13_lv_nmos w=1u l=0.13u ng=1    $ 14 fF of route and the pfd input
xpfb     fb     qb3    dvdd   dvdd  sg13_lv_pmos w=2u l=0.13u ng=1

* ----------------------------------------------------------------------
* Estimated wire load
* ----------------------------------------------------------------------
xw1      rstb   dvss   cparasitic c=10f
xw2      rst    dvss   cparasitic c=2f
xw3      use2   dvss   cparasitic c=4f
xw4      nsel1  dvss   cparasitic c=4f
xw5      use3b  dvss   cparasitic c=5f
xw6      nsel0  dvss   cparasitic c=2f
xw7      u3mid  dvss   cparasitic c=2f
xw8      use3   dvss   cparasitic c=4f
xw9      d0     dvss   cparasitic c=7f
xw10     q2     dvss   cparasitic c=6f
xw11     f2     dvss   cparasitic c=3f
xw12     q3     dvss   cparasitic c=4f
xw13     f3     dvss   cparasitic c=2f
xw14     h1     dvss   cparasitic c=4f
xw15     h3     dvss   cparasitic c=4f
xw16     x0     dvss   cparasitic c=2f
xw17     a0     dvss   cparasitic c=3f
xw18     clk    dvss   cparasitic c=16f
xw19     b0     dvss   cparasitic c=4f
xw20     y0     dvss   cparasitic c=2f
xw21     qb0    dvss   cparasitic c=7f
xw22     z0     dvss   cparasitic c=2f
xw23     w0     dvss   cparasitic c=2f
xw24     q0     dvss   cparasitic c=4f
xw25     x1     dvss   cparasitic c=2f
xw26     a1     dvss   cparasitic c=3f
xw27     b1     dvss   cparasitic c=4f
xw28     y1     dvss   cparasitic c=2f
xw29     qb1    dvss   cparasitic c=7f
xw30     z1     dvss   cparasitic c=2f
xw31     w1     dvss   cparasitic c=2f
xw32     q1     dvss   cparasitic c=6f
xw33     x2     dvss   cparasitic c=2f
xw34     a2     dvss   cparasitic c=3f
xw35     b2     dvss   cparasitic c=4f
xw36     y2     dvss   cparasitic c=2f
xw37     qb2    dvss   cparasitic c=5f
xw38     z2     dvss   cparasitic c=2f
xw39     w2     dvss   cparasitic c=2f
xw40     x3     dvss   cparasitic c=2f
xw41     a3     dvss   cparasitic c=3f
xw42     b3     dvss   cparasitic c=4f
xw43     y3     dvss   cparasitic c=2f
xw44     qb3    dvss   cparasitic c=7f
xw45     z3     dvss   cparasitic c=2f
xw46     w3     dvss   cparasitic c=2f
xw47     fb     dvss   cparasitic c=2f
xw48     f1     dvss   cparasitic c=2f
xw49     g2     dvss   cparasitic c=2f
.ends tspc_div678
