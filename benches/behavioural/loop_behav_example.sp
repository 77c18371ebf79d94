* behavioural loop closing example
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include vco_behav.sp
.include divider_behav.sp

.temp  27
.param vdd    = 2.5
.param dvdd   = 1.2
.param f0     = 2.2e9
.param step   = 0.02
.param k1     = 0.14
.param band   = 19
.param fout   = 3.2e9
.param vdiff0 = {(fout/(f0*exp(band*ln(1 + step))) - 1)/k1}
.param icp    = 220u
.param rz     = 3.6k
.param c1     = 100p
.param c2     = 2.5p
.param vcm    = 1.55
.param tlatch = 5p

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vavdd    avdd    0  {vdd}
vdvdd    dvdd    0  {dvdd}
vhi      hi      0  {dvdd}
vlo      lo      0  0
isink    iptat   0  20u

* Reference edges sit 0.5 ns after the feedback edges that the divider
* produces once its reset is released at 2 ns. The divider's count
* start lags by 10 ps, which the 4.99 ns delay takes up.
vref     ref     0  pulse(0 {dvdd} 4.99n 40p 40p 4.96n 10n)
vrst     rst     0  pwl(0 {dvdd} 2n {dvdd} 2.04n 0)

* ----------------------------------------------------------------------
* Phase-frequency detector and pump
* ----------------------------------------------------------------------
* Each flip-flop is a master and a slave latch with D tied high. A latch
* is a 1 pF node pulled toward its logic target with a 5 ps time
* constant, and holds by regeneration. The reset is a latch too, set
* when up and dn are both high and cleared when both are low, with a
* 50 ps time constant. A plain low-pass of up*dn is not used because it
* lets both flip-flops rest at a half level where clear and regeneration
* balance.
bclk_r   clk_r   0  v = 0.5 + 0.5*tanh((v(ref) - {dvdd/2})*50)
bclk_f   clk_f   0  v = 0.5 + 0.5*tanh((v(fb)  - {dvdd/2})*50)
bclear   clear   0  v = 0.5 + 0.5*tanh((v(reset) - 0.5)*50)

bmst_up  0       mst_up  i = {1p/tlatch}*((1 - v(clear))*((1 - v(clk_r))
+                          + v(clk_r)*(0.5 + 0.5*tanh((v(mst_up) - 0.5)*40))) - v(mst_up))
cmst_up  mst_up  0       1p
bup      0       up      i = {1p/tlatch}*((1 - v(clear))*(v(clk_r)*(0.5 + 0.5*tanh((v(mst_up) - 0.5)*40))
+                          + (1 - v(clk_r))*(0.5 + 0.5*tanh((v(up) - 0.5)*40))) - v(up))
cup      up      0       1p

bmst_dn  0       mst_dn  i = {1p/tlatch}*((1 - v(clear))*((1 - v(clk_f))
+                          + v(clk_f)*(0.5 + 0.5*tanh((v(mst_dn) - 0.5)*40))) - v(mst_dn))
cmst_dn  mst_dn  0       1p
bdn      0       dn      i = {1p/tlatch}*((1 - v(clear))*(v(clk_f)*(0.5 + 0.5*tanh((v(mst_dn) - 0.5)*40))
+                          + (1 - v(clk_f))*(0.5 + 0.5*tanh((v(dn) - 0.5)*40))) - v(dn))
cdn      dn      0       1p

bup_hi   up_hi   0  v = 0.5 + 0.5*tanh((v(up) - 0.5)*50)
bdn_hi   dn_hi   0  v = 0.5 + 0.5*tanh((v(dn) - 0.5)*50)
breset   0       reset   i = 20m*(v(up_hi)*v(dn_hi) + (1 - v(up_hi)*v(dn_hi) - (1 - v(up_hi))*(1 - v(dn_hi)))
+                          * (0.5 + 0.5*tanh((v(reset) - 0.5)*40)) - v(reset))
creset   reset   0       1p

* pump, differential into the filter
bpump_p  0       vctrl_p i = {icp}*(v(up) - v(dn))
bpump_m  vctrl_m 0       i = {icp}*(v(up) - v(dn))

* ----------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------
rz_p     vctrl_p zero_p  {rz}
c1_p     zero_p  0       {c1}
c2_p     vctrl_p 0       {c2}
rz_m     vctrl_m zero_m  {rz}
c1_m     zero_m  0       {c1}
c2_m     vctrl_m 0       {c2}

* common-mode bleed
* The filter nodes have no dc path of their own. A weak bleed holds the
* common mode at 1.55 V and leaves the difference alone.
bbleed_p 0       vctrl_p i = 1u*({vcm} - 0.5*v(vctrl_p) - 0.5*v(vctrl_m))
bbleed_m 0       vctrl_m i = 1u*({vcm} - 0.5*v(vctrl_p) - 0.5*v(vctrl_m))

.ic v(vctrl_p)={vcm + vdiff0/2} v(zero_p)={vcm + vdiff0/2}
.ic v(vctrl_m)={vcm - vdiff0/2} v(zero_m)={vcm - vdiff0/2}

* ----------------------------------------------------------------------
* Oscillator and divider
* ----------------------------------------------------------------------
* band 19 (010011) puts 3.2 GHz at -11 mV
xvco     avdd 0 vctrl_p vctrl_m lo hi lo lo hi hi iptat vco_p vco_m lo phase
+        vco_behav_phase f0={f0} step={step} k1={k1}
xdiv     dvdd 0 phase hi lo rst fb divider_behav

* ----------------------------------------------------------------------
* Control and measures
* ----------------------------------------------------------------------
.option method=trap

.control
set num_threads=1
tran 1n 1.2u 0 1n

* phase error of every reference cycle, fb minus ref
let cycles = 120
let error  = vector(cycles)
let k = 0
while k < cycles
  let edge = k + 1
  meas tran skew trig v(ref) val=0.6 rise=$&edge targ v(fb) val=0.6 rise=$&edge
  let error[k] = skew
  let k = k + 1
end

* settling into 10 ps
let last_out = -1
let k = 0
while k < cycles
  if abs(error[k]) > 10p
    let last_out = k
  end
  let k = k + 1
end
let settle = (last_out + 1)*10n + 5.01n
let initial_error_ps = error[0]*1e12
let final_error_ps   = error[cycles - 1]*1e12
let settle_ns        = settle*1e9
let vdiff_end        = v(vctrl_p)[length(time) - 1] - v(vctrl_m)[length(time) - 1]
print initial_error_ps final_error_ps settle_ns vdiff_end
rusage time
.endc
.end
