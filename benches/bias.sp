* bias start-up bench
* ----------------------------------------------------------------------
* bias.sp   Bias core started by an AVDD ramp, sinks loaded
* ----------------------------------------------------------------------
* To run by hand, copy this deck into a signoff run folder of the bias
* bench (it holds header.spice and cells.spice). benches/bias_bench.py
* fills the .param lines below.

* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param avdd_v  = 2.5
.param dvdd_v  = 1.2
.param tramp   = 1u
.param tstop   = 12u

vavdd  avdd  0  pwl(0 0 {tramp} {avdd_v})
ven    en    0  {dvdd_v}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xbias  avdd 0 en s7 s6 s5 s4 s3 s2 s1 s0 sz vcm_ref vcal_lo vcal_hi bias_ptat

* Each sink drives the input diode of the block it feeds, through a
* zero-volt source that reads its current. iptat0 feeds the bleed tail
* in the filter, which sits near the diode voltage used here.
vm7    l7  s7  0
vm6    l6  s6  0
vm5    l5  s5  0
vm4    l4  s4  0
vm3    l3  s3  0
vm2    l2  s2  0
vm1    l1  s1  0
vm0    l0  s0  0
vmz    lz  sz  0
xd7    l7  l7  avdd avdd sg13_hv_pmos w=26u l=4u ng=26    $ vco reference input (xp_ref), two fingers a unit
xd6    l6  l6  avdd avdd sg13_hv_pmos w=8u  l=2u ng=2     $ div2_quad
xd5    l5  l5  avdd avdd sg13_hv_pmos w=8u  l=2u ng=2     $ div2
xd4    l4  l4  avdd avdd sg13_hv_pmos w=8u  l=2u ng=1     $ cml2cmos
xd3    l3  l3  avdd avdd sg13_hv_pmos w=8u  l=2u ng=1
xd2    l2  l2  avdd avdd sg13_hv_pmos w=8u  l=2u ng=1
xd1    l1  l1  avdd avdd sg13_hv_pmos w=8u  l=2u ng=1
xd0    l0  l0  avdd avdd sg13_hv_pmos w=8u  l=2u ng=2     $ loopfilter bleed
xdz    lz  lz  avdd avdd sg13_hv_pmos w=20u l=1u ng=4     $ chargepump reference

* wire load between cells
xw7    s7       0  cparasitic c=10f
xw6    s6       0  cparasitic c=10f
xw5    s5       0  cparasitic c=10f
xw4    s4       0  cparasitic c=10f
xw3    s3       0  cparasitic c=10f
xw2    s2       0  cparasitic c=10f
xw1    s1       0  cparasitic c=10f
xw0    s0       0  cparasitic c=10f
xwz    sz       0  cparasitic c=10f
xwcm   vcm_ref  0  cparasitic c=10f
xwlo   vcal_lo  0  cparasitic c=10f
xwhi   vcal_hi  0  cparasitic c=10f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* benches/bias_bench.py takes startup_us from the sink currents: the time
* from AVDD at 90% until every PTAT sink stays within 2% of its value at
* the end of the run.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap
.control
tran 1n 12u 0 2n uic
write bias.raw v(avdd) i(vm7) i(vm6) i(vm5) i(vm4) i(vm3) i(vm2) i(vm1) i(vm0) i(vmz) v(vcm_ref)
.endc
.end
