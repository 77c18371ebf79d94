* ----------------------------------------------------------------------
* refclk_rx.sp   Schmitt-trigger REFCLK receiver
* ----------------------------------------------------------------------
.subckt refclk_rx dvdd dvss pad ref

* ----------------------------------------------------------------------
* Schmitt trigger
* ----------------------------------------------------------------------
xp1      pmid   pad    dvdd   dvdd  sg13_lv_pmos w=4u l=0.13u ng=1
xp2      sense  pad    pmid   dvdd  sg13_lv_pmos w=4u l=0.13u ng=1
xp3      pmid   sense  dvss   dvdd  sg13_lv_pmos w=0.7u l=0.3u ng=1 $ feedback sets the falling threshold
xn1      nmid   pad    dvss   dvss  sg13_lv_nmos w=2u l=0.13u ng=1
xn2      sense  pad    nmid   dvss  sg13_lv_nmos w=2u l=0.13u ng=1
xn3      nmid   sense  dvdd   dvss  sg13_lv_nmos w=0.15u l=0.4u ng=1 $ feedback sets the rising threshold

* ----------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------
xn4      ref    sense  dvss   dvss  sg13_lv_nmos w=1u l=0.13u ng=1
xp4      ref    sense  dvdd   dvdd  sg13_lv_pmos w=2u l=0.13u ng=1   $ 20 fF and one gate within 50 ps

* ----------------------------------------------------------------------
* Estimated wire load
* ----------------------------------------------------------------------
xw1      pad    dvss   cparasitic c=4f
xw2      pmid   dvss   cparasitic c=3f
xw3      nmid   dvss   cparasitic c=3f
xw4      sense  dvss   cparasitic c=6f
xw5      ref    dvss   cparasitic c=2f
.ends refclk_rx
