* ----------------------------------------------------------------------
* vco_behav.sp   Fitted phase-integrator model of the oscillator
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Core with phase output
* ----------------------------------------------------------------------
* The phase node is referred to ground and holds the oscillator phase in
* cycles. A frequency in GHz, as a current in amperes, charges 1 nF, so
* one volt is one cycle and the state never needs a subtraction.
.subckt vco_behav_phase avdd avss vctrl_p vctrl_m band5 band4 band3 band2 band1 band0
+ iptat vco_p vco_m bypass phase
+ f0=2.2e9 step=0.02 k1=0.14 k2=0 kcm=0 cm0=1.55 vlim=0.7 vth=0.6
+ vcm=1.4 swing=0.15 sharp=3 riptat=50k

* band code
bcode    code    0  v = 32*(0.5 + 0.5*tanh((v(band5,avss) - {vth})*50))
+                     + 16*(0.5 + 0.5*tanh((v(band4,avss) - {vth})*50))
+                     +  8*(0.5 + 0.5*tanh((v(band3,avss) - {vth})*50))
+                     +  4*(0.5 + 0.5*tanh((v(band2,avss) - {vth})*50))
+                     +  2*(0.5 + 0.5*tanh((v(band1,avss) - {vth})*50))
+                     +  1*(0.5 + 0.5*tanh((v(band0,avss) - {vth})*50))

* tuning law
bvdiff   vdiff   0  v = min({vlim}, max({-vlim}, v(vctrl_p,vctrl_m)))
bcm      cm      0  v = 0.5*(v(vctrl_p,avss) + v(vctrl_m,avss)) - {cm0}
bfreq    fghz    0  v = {f0/1e9}*exp(v(code)*ln(1 + {step}))
+                     * (1 + {k1}*v(vdiff) + {k2}*v(vdiff)*v(vdiff))
+                     * (1 + {kcm}*v(cm))

* phase integrator
* The current is held at zero in the operating point so that the phase
* starts at 0, and the first step is backward Euler, which is exact.
bint     0       phase  i = time > 0 ? v(fghz) : 0
cint     phase   0      1n
rint     phase   0      1e15                  $ dc path only, 1e6 s time constant

* outputs
bout_p   vco_p   avss   v = {vcm} + {swing}*tanh({sharp}*sin(6.283185307179586*(v(phase) - floor(v(phase)))))
bout_m   vco_m   avss   v = {vcm} - {swing}*tanh({sharp}*sin(6.283185307179586*(v(phase) - floor(v(phase)))))

* pin loads
riptat   iptat   avdd   {riptat}              $ 20 uA from the bias sink at 1 V drop
rb5      band5   avss   1g
rb4      band4   avss   1g
rb3      band3   avss   1g
rb2      band2   avss   1g
rb1      band1   avss   1g
rb0      band0   avss   1g
rbyp     bypass  avss   1g
.ends vco_behav_phase

* ----------------------------------------------------------------------
* Drop-in for the transistor vco
* ----------------------------------------------------------------------
.subckt vco_behav avdd avss vctrl_p vctrl_m band5 band4 band3 band2 band1 band0
+ iptat vco_p vco_m bypass
+ f0=2.2e9 step=0.02 k1=0.14 k2=0 kcm=0 cm0=1.55 vlim=0.7 vth=0.6
+ vcm=1.4 swing=0.15 sharp=3 riptat=50k
xcore    avdd avss vctrl_p vctrl_m band5 band4 band3 band2 band1 band0
+        iptat vco_p vco_m bypass phase vco_behav_phase
+        f0={f0} step={step} k1={k1} k2={k2} kcm={kcm} cm0={cm0} vlim={vlim} vth={vth}
+        vcm={vcm} swing={swing} sharp={sharp} riptat={riptat}
.ends vco_behav
