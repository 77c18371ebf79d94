* band DAC bench
* ----------------------------------------------------------------------
* band_dac.sp   Tail current of the band DAC at every code
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param tramp  = 1u
.param tfirst = 6u
.param tcode  = 100n
.param tedge  = 2n
.param rdrive = 1k
.csparam tfirst = {tfirst}
.csparam tcode  = {tcode}

vavdd  avdd  0  pwl(0 0 {tramp} {vdd})
ven    en    0  {dvdd}

* Each bit is a binary counter stage, so the code counts from 0 to 63,
* one code per tcode, from tfirst on.
vb5    bs5  0  pulse(0 {dvdd} {tfirst + 32 * tcode} {tedge} {tedge} {32 * tcode - tedge} {64 * tcode})
vb4    bs4  0  pulse(0 {dvdd} {tfirst + 16 * tcode} {tedge} {tedge} {16 * tcode - tedge} {32 * tcode})
vb3    bs3  0  pulse(0 {dvdd} {tfirst + 8 * tcode}  {tedge} {tedge} {8 * tcode - tedge}  {16 * tcode})
vb2    bs2  0  pulse(0 {dvdd} {tfirst + 4 * tcode}  {tedge} {tedge} {4 * tcode - tedge}  {8 * tcode})
vb1    bs1  0  pulse(0 {dvdd} {tfirst + 2 * tcode}  {tedge} {tedge} {2 * tcode - tedge}  {4 * tcode})
vb0    bs0  0  pulse(0 {dvdd} {tfirst + tcode}      {tedge} {tedge} {tcode - tedge}      {2 * tcode})

* logic driver impedance
rb5    bs5  band5  {rdrive}
rb4    bs4  band4  {rdrive}
rb3    bs3  band3  {rdrive}
rb2    bs2  band2  {rdrive}
rb1    bs1  band1  {rdrive}
rb0    bs0  band0  {rdrive}

* ----------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------
* The bias core starts from the supply ramp, as in the design, because
* its operating point alone fails at fast_cold. The other sinks carry
* their blocks' input diodes.
xbias  avdd 0 en s7 s6 s5 s4 s3 s2 s1 s0 sz vcm_ref vcal_lo vcal_hi bias_ptat
vmref  fg  s7  0
xp_ref fg  fg  avdd avdd sg13_hv_pmos w=13u l=4u ng=13      $ as the vco's reference input
xd6    s6  s6  avdd avdd sg13_hv_pmos w=8u  l=2u ng=2
xd5    s5  s5  avdd avdd sg13_hv_pmos w=8u  l=2u ng=2
xd4    s4  s4  avdd avdd sg13_hv_pmos w=8u  l=2u ng=1
xd3    s3  s3  avdd avdd sg13_hv_pmos w=8u  l=2u ng=1
xd2    s2  s2  avdd avdd sg13_hv_pmos w=8u  l=2u ng=1
xd1    s1  s1  avdd avdd sg13_hv_pmos w=8u  l=2u ng=1
xd0    s0  s0  avdd avdd sg13_hv_pmos w=8u  l=2u ng=2
xdz    sz  sz  avdd avdd sg13_hv_pmos w=20u l=1u ng=4

* ----------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------
xdac   avdd 0 band5 band4 band3 band2 band1 band0 fg out vco_band_dac
vmout  out  vm  0

* tail master as in the vco
xq_m   vm  vm  md1  0 npn13G2 Nx=1
xr_m1  md1 md2 0 rppd w=1u l=2.6u
xr_m2  md2 0   0 rppd w=1u l=2.6u
xc_vm  vm  0   cap_cmim w=26u l=26u

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
* Gear, not trap, because trap rang after every code step and still
* held 0.2% peak to peak 250 ns later. Each code's current is read at
* the end of its window, once the level shifters have settled.
.option method=gear
.control
set num_threads=1
let tstop = tfirst + 64 * tcode
tran 1n $&tstop 0 4n uic
linearize i(vmout)
let current = vector(64)
let code = 0
while code < 64
  let index = floor((tfirst + (code + 0.95) * tcode) / 1n + 0.5)
  let current[code] = i(vmout)[index]
  let code = code + 1
end
let step = abs(current[1,63] - current[0,62]) / current[0,62]
let dac_step_pct = vecmax(step) * 100
let dac_min_ua = vecmin(current) * 1e6
let dac_max_ua = vecmax(current) * 1e6
print dac_step_pct dac_min_ua dac_max_ua
.endc
.end
