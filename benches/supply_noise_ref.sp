* supply noise bench, reference receiver
* ----------------------------------------------------------------------
* supply_noise_ref.sp   Reference receiver with a sine on DVDD
* ----------------------------------------------------------------------
* To run by hand, copy this deck into a signoff run folder that holds
* header.spice and cells.spice with refclk_rx. benches/supply_noise.py
* fills the .param lines below.

* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
.param dvdd_v      = 1.2
.param ripple_dvdd = 0                 $ V peak
.param ripple_f    = 1e6
.param ripple_t    = 40n
.param ref_delay   = 5n
.param ref_edge    = 250p              $ 200 ps from 10 to 90%
.param ref_period  = 10n
.param maxstep     = 10p
.param stop        = 60n

vdvdd    dvdd    0  sin({dvdd_v} {ripple_dvdd} {ripple_f} {ripple_t})
vload    dload   0  {dvdd_v}

* reference through 50 ohm and the pad, as in the loop bench
vref     refsrc  0  pulse(0 {dvdd_v} {ref_delay} {ref_edge} {ref_edge} {ref_period/2 - ref_edge} {ref_period})
rref     refsrc  refclk 50
xpad     refclk  0  cparasitic c=200f

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xrx      dvdd 0 refclk ref refclk_rx

* the two pfd gates that ref drives, on DVDD
xlpa_ref lda_ref ref    dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
xlna_ref lda_ref ref    0     0     sg13_lv_nmos w=1.5u l=0.13u
xlpb_ref ldb_ref ref    dvdd  dvdd  sg13_lv_pmos w=1u   l=0.13u
xlnb_ref ldb_ref ref    0     0     sg13_lv_nmos w=1.5u l=0.13u

* logic input, and the wire load of pll_analog and the deck
xlp_ref  out_ref ref    dload dload sg13_lv_pmos w=1u   l=0.13u
xln_ref  out_ref ref    0     0     sg13_lv_nmos w=0.5u l=0.13u
xw_ref   ref     0      cparasitic c=20f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* benches/supply_noise.py fits the edge times of ref at half of DVDD
* from the raw file.
.save v(ref) v(dvdd)

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap
.tran {maxstep} {stop} 0 {maxstep}

.control
run
write supply.raw
.endc
.end
