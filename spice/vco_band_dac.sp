* ----------------------------------------------------------------------
* vco_band_dac.sp   Six-bit band DAC of the ring's tail
* ----------------------------------------------------------------------
.subckt vco_band_dac avdd avss band5 band4 band3 band2 band1 band0 fg out

* ----------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------
* Each input pulls its own node low against a pull-up, so a high DVDD
* input gives a low AVDD-level output with no DVDD supply needed. The
* pull-up turns its bit switch off, so it grows with the switch's gate:
* a band step down settles only once that gate has risen.
xn_ls5  xb5  band5  avss avss sg13_hv_nmos w=2u l=0.45u ng=1  $ on at 1.14 V gate drive, far stronger than the pull-up
xp_ls5  xb5  avss   avdd avdd sg13_hv_pmos w=4u l=20u ng=1    $ eight times the others' width, as xp_s5 has eight times their gate
xn_ls4  xb4  band4  avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xp_ls4  xb4  avss   avdd avdd sg13_hv_pmos w=2u l=20u ng=1    $ four times, for xp_s4
xn_ls3  xb3  band3  avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xp_ls3  xb3  avss   avdd avdd sg13_hv_pmos w=1u l=20u ng=1    $ twice, for xp_s3
xn_ls2  xb2  band2  avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xp_ls2  xb2  avss   avdd avdd sg13_hv_pmos w=0.5u l=20u ng=1
xn_ls1  xb1  band1  avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xp_ls1  xb1  avss   avdd avdd sg13_hv_pmos w=0.5u l=20u ng=1
xn_ls0  xb0  band0  avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xp_ls0  xb0  avss   avdd avdd sg13_hv_pmos w=0.5u l=20u ng=1  $ about 1.2 uA

* ----------------------------------------------------------------------
* Mirrors and steering
* ----------------------------------------------------------------------
* 33 base units and a linear 6-bit code give a 96:33 (2.9:1) tail span,
* so the largest step, at band 0, stays near 2.3% of frequency. Each unit
* is two fingers, for a low Vsd,sat under the tail line helper.
xp_base out fg  avdd avdd sg13_hv_pmos w=66u l=4u ng=66         $ band 0 current, 51 uA
xp_b5   d5  fg  avdd avdd sg13_hv_pmos w=64u l=4u ng=64
xp_b4   d4  fg  avdd avdd sg13_hv_pmos w=32u l=4u ng=32
xp_b3   d3  fg  avdd avdd sg13_hv_pmos w=16u l=4u ng=16
xp_b2   d2  fg  avdd avdd sg13_hv_pmos w=8u l=4u ng=8
xp_b1   d1  fg  avdd avdd sg13_hv_pmos w=4u l=4u ng=4
xp_b0   d0  fg  avdd avdd sg13_hv_pmos w=2u l=4u ng=2         $ 1.54 uA least significant bit
xp_s5   out xb5   d5 avdd sg13_hv_pmos w=16u l=0.45u ng=4     $ wide on the upper bits, whose drop eats the mirror's headroom
xp_s4   out xb4   d4 avdd sg13_hv_pmos w=8u l=0.45u ng=2
xp_s3   out xb3   d3 avdd sg13_hv_pmos w=4u l=0.45u ng=1
xp_s2   out xb2   d2 avdd sg13_hv_pmos w=2u l=0.45u ng=1
xp_s1   out xb1   d1 avdd sg13_hv_pmos w=2u l=0.45u ng=1
xp_s0   out xb0   d0 avdd sg13_hv_pmos w=2u l=0.45u ng=1

* An unselected bit is dumped to avss rather than left open, so its
* mirror stays biased. The dump gate takes the DVDD input directly: with
* the bit on, its source sits near 0.9 V, below the input high level.
xp_u5   avss band5 d5 avdd sg13_hv_pmos w=2u l=0.45u ng=1
xp_u4   avss band4 d4 avdd sg13_hv_pmos w=2u l=0.45u ng=1
xp_u3   avss band3 d3 avdd sg13_hv_pmos w=2u l=0.45u ng=1
xp_u2   avss band2 d2 avdd sg13_hv_pmos w=2u l=0.45u ng=1
xp_u1   avss band1 d1 avdd sg13_hv_pmos w=2u l=0.45u ng=1
xp_u0   avss band0 d0 avdd sg13_hv_pmos w=2u l=0.45u ng=1

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
xw_xb5     xb5      avss cparasitic c=3f
xw_band5   band5    avss cparasitic c=2f
xw_xb4     xb4      avss cparasitic c=3f
xw_band4   band4    avss cparasitic c=2f
xw_xb3     xb3      avss cparasitic c=3f
xw_band3   band3    avss cparasitic c=2f
xw_xb2     xb2      avss cparasitic c=3f
xw_band2   band2    avss cparasitic c=2f
xw_xb1     xb1      avss cparasitic c=3f
xw_band1   band1    avss cparasitic c=2f
xw_xb0     xb0      avss cparasitic c=3f
xw_band0   band0    avss cparasitic c=2f
xw_d5      d5       avss cparasitic c=3f
xw_d4      d4       avss cparasitic c=3f
xw_d3      d3       avss cparasitic c=3f
xw_d2      d2       avss cparasitic c=3f
xw_d1      d1       avss cparasitic c=3f
xw_d0      d0       avss cparasitic c=3f
.ends vco_band_dac
