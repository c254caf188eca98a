* behavioural stand-in for the main divider (two cml_div2, cml2cmos, two tspc_div2), for the settling run of the
* two-run loop form only
* fb rises about 5 tau after a falling edge of ph1 (41 ps at tau = 8p), and tau and the supply currents are
* fitted to the divider bench at the same corner

.subckt divider_behavioural ph1p ph1n fb iref_main0 iref_main1 iref_main2 vcc vdd gnd
+ tau=8p gain=3 rout=1k cout=15f icc=1.6m idd=50u

* bias pins, each near 1 V at its typical current
Riref0 iref_main0 gnd 12.5k
Riref1 iref_main1 gnd 20k
Riref2 iref_main2 gnd 33k

* clock weight of each flop, 1 while its master is transparent
Bw0 w0 gnd V = (1 + tanh(v(ph1p,ph1n)/0.03))/2
Bw1 w1 gnd V = (1 + tanh(8*v(s0,gnd)))/2
Bw2 w2 gnd V = (1 + tanh(8*v(s1,gnd)))/2
Bw3 w3 gnd V = (1 + tanh(8*v(s2,gnd)))/2

* four master-slave toggle flops
* Each latch state settles through a 1 mS conductance on a tau x 1 mS capacitor. Every state is held at +1 in
* the operating point, where a bistable source can make the matrix singular, and the small offset in the hold
* term keeps a noiseless run from sitting on the metastable point.
Bm0 gnd m0 I = time > 0 ? 1m*(v(w0,gnd)*tanh(-gain*v(s0,gnd)) + (1 - v(w0,gnd))*tanh(gain*v(m0,gnd) + 0.05) - v(m0,gnd)) : 1m*(1 - v(m0,gnd))
Bs0 gnd s0 I = time > 0 ? 1m*((1 - v(w0,gnd))*tanh(gain*v(m0,gnd)) + v(w0,gnd)*tanh(gain*v(s0,gnd) + 0.05) - v(s0,gnd)) : 1m*(1 - v(s0,gnd))
Bm1 gnd m1 I = time > 0 ? 1m*(v(w1,gnd)*tanh(-gain*v(s1,gnd)) + (1 - v(w1,gnd))*tanh(gain*v(m1,gnd) + 0.05) - v(m1,gnd)) : 1m*(1 - v(m1,gnd))
Bs1 gnd s1 I = time > 0 ? 1m*((1 - v(w1,gnd))*tanh(gain*v(m1,gnd)) + v(w1,gnd)*tanh(gain*v(s1,gnd) + 0.05) - v(s1,gnd)) : 1m*(1 - v(s1,gnd))
Bm2 gnd m2 I = time > 0 ? 1m*(v(w2,gnd)*tanh(-gain*v(s2,gnd)) + (1 - v(w2,gnd))*tanh(gain*v(m2,gnd) + 0.05) - v(m2,gnd)) : 1m*(1 - v(m2,gnd))
Bs2 gnd s2 I = time > 0 ? 1m*((1 - v(w2,gnd))*tanh(gain*v(m2,gnd)) + v(w2,gnd)*tanh(gain*v(s2,gnd) + 0.05) - v(s2,gnd)) : 1m*(1 - v(s2,gnd))
Bm3 gnd m3 I = time > 0 ? 1m*(v(w3,gnd)*tanh(-gain*v(s3,gnd)) + (1 - v(w3,gnd))*tanh(gain*v(m3,gnd) + 0.05) - v(m3,gnd)) : 1m*(1 - v(m3,gnd))
Bs3 gnd s3 I = time > 0 ? 1m*((1 - v(w3,gnd))*tanh(gain*v(m3,gnd)) + v(w3,gnd)*tanh(gain*v(s3,gnd) + 0.05) - v(s3,gnd)) : 1m*(1 - v(s3,gnd))
Cm0 m0 gnd {tau*1m}
Cs0 s0 gnd {tau*1m}
Cm1 m1 gnd {tau*1m}
Cs1 s1 gnd {tau*1m}
Cm2 m2 gnd {tau*1m}
Cs2 s2 gnd {tau*1m}
Cm3 m3 gnd {tau*1m}
Cs3 s3 gnd {tau*1m}

* cmos output
Bfb xfb gnd V = v(vdd,gnd)*(1 + tanh(4*v(s3,gnd)))/2
Rfb xfb fb {rout}
Cfb fb gnd {cout}

* supply currents
Bicc vcc gnd I = icc
Bidd vdd gnd I = idd

.ends divider_behavioural
