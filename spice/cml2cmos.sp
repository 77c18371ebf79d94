* ----------------------------------------------------------------------
* cml2cmos.sp   CML to rail-to-rail DVDD clock converter
* ----------------------------------------------------------------------
.subckt cml2cmos avdd avss dvdd dvss in_p in_m iptat out

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* The tail current sets the swing, and with it the converter's delay, so
* the mirror uses 2u devices. At 1u the I and Q converters differed by
* several picoseconds from this mirror alone, and at 4u the bias settles
* too slowly for the benches' start-up.
xpd      iptat  iptat  avdd   avdd  sg13_hv_pmos w=8u  l=2u ng=1    $ diode for the 20 uA PTAT sink
xpm      nbias  iptat  avdd   avdd  sg13_hv_pmos w=8u  l=2u ng=1    $ 1:1 copy into the nmos diode
xnd      nbias  nbias  avss   avss  sg13_hv_nmos w=4u  l=2u ng=1    $ unit finger
xnt      tail   nbias  avss   avss  sg13_hv_nmos w=96u l=2u ng=24   $ twenty-four unit fingers, 480 uA

* ----------------------------------------------------------------------
* Input pair at AVDD
* ----------------------------------------------------------------------
* Two devices a side, because each npn13G2 draws its own offset, and the
* pair's offset moves the edge that reaches the inverter.
xq1a     col_m  in_p   tail   avss  npn13G2 Nx=1                    $ 240 uA each, near peak fT
xq1b     col_m  in_p   tail   avss  npn13G2 Nx=1
xq2a     col_p  in_m   tail   avss  npn13G2 Nx=1
xq2b     col_p  in_m   tail   avss  npn13G2 Nx=1
xr1      avdd   col_m  avss   rppd  w=1u l=4.6u                     $ 1.25 kohm, 600 mV swing at 480 uA, faster edge at the inverter
xr2      avdd   col_p  avss   rppd  w=1u l=4.6u

* ----------------------------------------------------------------------
* Coupling to DVDD
* ----------------------------------------------------------------------
* The pair's outputs sit near AVDD, so they are AC coupled. Each inverter
* holds its own input at its threshold through rhigh.
xc1      col_p  g_p    cap_cmim w=16u l=16u                         $ 384 fF, about 10 times the gate node
xc2      col_m  g_m    cap_cmim w=16u l=16u
xr3      a_m    g_p    dvss   rhigh w=0.5u l=2.2u                   $ 7.4 kohm, 2.9 ns with 384 fF, settles within the start-up
xr4      a_p    g_m    dvss   rhigh w=0.5u l=2.2u

* ----------------------------------------------------------------------
* Self-biased inverters
* ----------------------------------------------------------------------
* Only g_p and a_m carry the output's edges. The g_m half loads col_m and
* drives the dummy, so that both collectors and both halves match.
xn1      a_m    g_p    dvss   dvss  sg13_lv_nmos w=6u  l=0.13u ng=4 $ large area for a small threshold offset
xp1      a_m    g_p    dvdd   dvdd  sg13_lv_pmos w=12u l=0.13u ng=4 $ twice the nmos, threshold near DVDD/2
xn2      a_p    g_m    dvss   dvss  sg13_lv_nmos w=6u  l=0.13u ng=4
xp2      a_p    g_m    dvdd   dvdd  sg13_lv_pmos w=12u l=0.13u ng=4

* ----------------------------------------------------------------------
* Output driver and matching dummy
* ----------------------------------------------------------------------
xn7      out    a_m    dvss   dvss  sg13_lv_nmos w=5.2u  l=0.13u ng=6 $ 5.2u against 10.7u centres the duty at slow_hot
xp7      out    a_m    dvdd   dvdd  sg13_lv_pmos w=10.7u l=0.13u ng=6 $ 30 fF and a 4u inverter at 2.6 GHz
xn8      dummy  a_p    dvss   dvss  sg13_lv_nmos w=5.2u  l=0.13u ng=6
xp8      dummy  a_p    dvdd   dvdd  sg13_lv_pmos w=10.7u l=0.13u ng=6

* ----------------------------------------------------------------------
* Estimated wire load
* ----------------------------------------------------------------------
xw1      iptat  avss   cparasitic c=3f
xw2      nbias  avss   cparasitic c=4f
xw3      tail   avss   cparasitic c=5f
xw4      in_p   avss   cparasitic c=2f
xw5      in_m   avss   cparasitic c=2f
xw6      col_m  avss   cparasitic c=4f
xw7      col_p  avss   cparasitic c=4f
xw8      g_p    avss   cparasitic c=4f
xw9      g_m    avss   cparasitic c=4f
xw10     a_m    dvss   cparasitic c=5f
xw11     a_p    dvss   cparasitic c=5f
xw12     out    dvss   cparasitic c=2f
xw13     dummy  dvss   cparasitic c=2f
.ends cml2cmos
