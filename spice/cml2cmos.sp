* ----------------------------------------------------------------------
* cml2cmos.sp   CML to rail-to-rail DVDD clock converter
* ----------------------------------------------------------------------
.subckt cml2cmos avdd avss dvdd dvss in_p in_m iptat out

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
xpd      iptat  iptat  avdd   avdd  sg13_hv_pmos w=4u  l=1u ng=1    $ diode for the 20 uA PTAT sink
xpm      nbias  iptat  avdd   avdd  sg13_hv_pmos w=4u  l=1u ng=1    $ 1:1 copy into the nmos diode
xnd      nbias  nbias  avss   avss  sg13_hv_nmos w=2u  l=1u ng=1    $ unit finger
xnt      tail   nbias  avss   avss  sg13_hv_nmos w=24u l=1u ng=12   $ twelve unit fingers, 240 uA

* ----------------------------------------------------------------------
* Input pair at AVDD
* ----------------------------------------------------------------------
xq1      col_m  in_p   tail   avss  npn13G2 Nx=1                    $ one emitter is ample at 240 uA
xq2      col_p  in_m   tail   avss  npn13G2 Nx=1
xr1      avdd   col_m  avss   rppd  w=1u l=9.4u                     $ 2.5 kohm, 600 mV swing at 240 uA
xr2      avdd   col_p  avss   rppd  w=1u l=9.4u

* ----------------------------------------------------------------------
* Coupling to DVDD
* ----------------------------------------------------------------------
* The pair's outputs sit near AVDD, so they are AC coupled. Each first
* inverter then holds its own input at its threshold through rhigh.
xc1      col_p  g_p    cap_cmim w=8u l=8u                           $ 96 fF, about 8 times the gate node
xc2      col_m  g_m    cap_cmim w=8u l=8u
xr3      a_m    g_p    dvss   rhigh w=0.5u l=18u                    $ 58.6 kohm, 28 MHz high-pass with 96 fF
xr4      a_p    g_m    dvss   rhigh w=0.5u l=18u

* ----------------------------------------------------------------------
* Self-biased inverters
* ----------------------------------------------------------------------
xn1      a_m    g_p    dvss   dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xp1      a_m    g_p    dvdd   dvdd  sg13_lv_pmos w=3u   l=0.13u ng=1 $ gain of about 4 up to 3 GHz
xn2      a_p    g_m    dvss   dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2      a_p    g_m    dvdd   dvdd  sg13_lv_pmos w=3u   l=0.13u ng=1

* ----------------------------------------------------------------------
* Restoring stage and cross-coupled pair
* ----------------------------------------------------------------------
* The weak cross-coupled pair pulls b_p and b_m into antiphase, which
* cancels the duty error that both self-biased halves share.
xn3      b_m    a_p    dvss   dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xp3      b_m    a_p    dvdd   dvdd  sg13_lv_pmos w=3u   l=0.13u ng=1 $ drives the output stage gates
xn4      b_p    a_m    dvss   dvss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xp4      b_p    a_m    dvdd   dvdd  sg13_lv_pmos w=3u   l=0.13u ng=1
xn5      b_m    b_p    dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp5      b_m    b_p    dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1 $ a third of the restoring stage
xn6      b_p    b_m    dvss   dvss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp6      b_p    b_m    dvdd   dvdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------
* Output driver and matching dummy
* ----------------------------------------------------------------------
xn7      out    b_m    dvss   dvss  sg13_lv_nmos w=2.5u l=0.13u ng=2 $ 2.5u against 4u centres the duty at 1.6 GHz
xp7      out    b_m    dvdd   dvdd  sg13_lv_pmos w=4u   l=0.13u ng=2 $ 20 fF and a 4u inverter
xn8      dummy  b_p    dvss   dvss  sg13_lv_nmos w=2.5u l=0.13u ng=2
xp8      dummy  b_p    dvdd   dvdd  sg13_lv_pmos w=4u   l=0.13u ng=2

* ----------------------------------------------------------------------
* Estimated wire load
* ----------------------------------------------------------------------
xw1      iptat  avss   cparasitic c=3f
xw2      nbias  avss   cparasitic c=4f
xw3      tail   avss   cparasitic c=3f
xw4      in_p   avss   cparasitic c=2f
xw5      in_m   avss   cparasitic c=2f
xw6      col_m  avss   cparasitic c=3f
xw7      col_p  avss   cparasitic c=3f
xw8      g_p    avss   cparasitic c=4f
xw9      g_m    avss   cparasitic c=4f
xw10     a_m    dvss   cparasitic c=5f
xw11     a_p    dvss   cparasitic c=5f
xw12     b_m    dvss   cparasitic c=8f
xw13     b_p    dvss   cparasitic c=8f
xw14     out    dvss   cparasitic c=2f
xw15     dummy  dvss   cparasitic c=2f
.ends cml2cmos
