* ----------------------------------------------------------------------
* divider_behav.sp   Phase-domain model of the divide-by-N chain
* ----------------------------------------------------------------------
.subckt divider_behav dvdd dvss phase nsel1 nsel0 rst fb
+ td=0 tr=40p fref=100e6 first=0.25 vth=0.6 track=10p

* ratio
bratio   ratio   0  v = 4*(6 + min(2, 2*(0.5 + 0.5*tanh((v(nsel1,dvss) - {vth})*50))
+                                  +   (0.5 + 0.5*tanh((v(nsel0,dvss) - {vth})*50))))
breset   hold_on 0  v = 0.5 + 0.5*tanh((v(rst,dvss) - {vth})*50)

* count start
* While rst is high the held node tracks the phase with a 10 ps lag, and
* at release it freezes, so the first rising edge comes a fraction
* `first` of an fb period later. Without a reset it stays at 0.
bhold    0       held   i = {1n/track}*v(hold_on)*(v(phase) - (1 - {first})*v(ratio) - v(held))
chold    held    0      1n
rhold    held    0      1e15                  $ dc path only

* frequency sense
* A copy of the phase drives 1 nF, so the current is the frequency in
* GHz. It uses the same integration formula as the oscillator's own
* capacitor and returns that frequency exactly, where ddt() does not.
bcopy    copy    0  v = v(phase)
cdiff    copy    sense  1n
vsense   sense   0  0

* count in fb periods
* The delay td is taken off the phase at the instantaneous frequency,
* which is exact at a steady frequency and needs no delay line.
bcount   count   0  v = (v(phase) - v(held) - {td*1e9}*i(vsense))/v(ratio)

* output
bfb      fb      dvss   v = v(dvdd,dvss)*(1 - v(hold_on))*(0.5 + 0.5*tanh({0.3497/(fref*tr)}
+                         * sin(6.283185307179586*(v(count) - floor(v(count))))))

* edge step control
* Each ramp crosses zero at one edge of fb and wraps 0.05 period after
* it, so it is a straight line for the whole approach. The switch's own
* step control shortens the time step as its control nears the
* threshold, and the simulator places a point within 0.5 ps of every
* edge however long its steps are elsewhere. The switches load only a
* dummy.
bramp_r  ramp_r  0  v = 1e3*(v(count) - 0.05 - floor(v(count) - 0.05) - 0.95)
bramp_f  ramp_f  0  v = 1e3*(v(count) - 0.55 - floor(v(count) - 0.55) - 0.95)
srise    dummy   0  ramp_r 0  edge_switch
sfall    dummy   0  ramp_f 0  edge_switch
rdummy   dummy   0  1k
.model edge_switch sw vt=-0.5 vh=0.5 ron=1 roff=1e9
rnsel1   nsel1   dvss   1g
rnsel0   nsel0   dvss   1g
rrst     rst     dvss   1g
.ends divider_behav
