* ----------------------------------------------------------------------
* cml2cmos_dummy.sp   Input load equal to a cml2cmos
* ----------------------------------------------------------------------
.subckt cml2cmos_dummy avdd avss in_p in_m pbias

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* pbias is the gate line of a converter's PTAT diode. The copy takes no
* current from it, so the dummy's tail follows the converter's over the
* corners without a bias sink of its own.
xpm      nbias  pbias  avdd   avdd  sg13_hv_pmos w=8u  l=2u ng=1    $ as in cml2cmos, 20 uA copy
xnd      nbias  nbias  avss   avss  sg13_hv_nmos w=4u  l=2u ng=1
xnt      tail   nbias  avss   avss  sg13_hv_nmos w=96u l=2u ng=24   $ twenty-four unit fingers, 480 uA

* ----------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------
xq1a     col_m  in_p   tail   avss  npn13G2 Nx=1                    $ two a side, as in cml2cmos
xq1b     col_m  in_p   tail   avss  npn13G2 Nx=1
xq2a     col_p  in_m   tail   avss  npn13G2 Nx=1
xq2b     col_p  in_m   tail   avss  npn13G2 Nx=1
xr1      avdd   col_m  avss   rppd  w=1u l=4.6u                     $ 1.25 kohm, the converter's collector load
xr2      avdd   col_p  avss   rppd  w=1u l=4.6u

* ----------------------------------------------------------------------
* Collector load
* ----------------------------------------------------------------------
* A plain cap stands in for the converter's coupling cap and inverter,
* which set the Miller part of the input load. Its size was fitted by
* .ac at 800 MHz (input capacitance 19.0 against 19.5 fF at typical,
* 20.2 against 23.5 at slow_hot, 17.7 against 15.5 at fast_cold).
xc1      col_m  avss   cap_cmim w=9u l=9u                           $ 121 fF
xc2      col_p  avss   cap_cmim w=9u l=9u

* ----------------------------------------------------------------------
* Estimated wire load
* ----------------------------------------------------------------------
xw1      in_p   avss   cparasitic c=2f
xw2      in_m   avss   cparasitic c=2f
xw3      col_m  avss   cparasitic c=4f
xw4      col_p  avss   cparasitic c=4f
xw5      tail   avss   cparasitic c=5f
xw6      nbias  avss   cparasitic c=4f
xw7      pbias  avss   cparasitic c=2f
.ends cml2cmos_dummy
