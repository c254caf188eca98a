* behavioural stand-in for the transistor ring, for the settling run of the two-run loop form only
* f = funit (48 + band) (1 + kt1 dv + kt2 dv^2) with dv = vctrl - vmid, and funit, kt1 and kt2 are
* fitted to the ring bench at the same corner (solidquad.loop_model.ring_fit)

.subckt ring_behavioural vctrl vmid vswing iref band5 band4 band3 band2 band1 band0 ring_en
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid vcc vdd gnd
+ funit=33.3e6 kt1=0.06 kt2=0 sharpness=2.5 rout=400 cout=20f icc=3.8m riref=20k

* inputs
Bcode code gnd V = 32*u(v(band5,gnd)-v(vdd,gnd)/2) + 16*u(v(band4,gnd)-v(vdd,gnd)/2) + 8*u(v(band3,gnd)-v(vdd,gnd)/2)
+ + 4*u(v(band2,gnd)-v(vdd,gnd)/2) + 2*u(v(band1,gnd)-v(vdd,gnd)/2) + u(v(band0,gnd)-v(vdd,gnd)/2)
Ben enable gnd V = u(v(ring_en,gnd)-v(vdd,gnd)/2)
Riref iref gnd {riref} ; 1 V at 50 uA, like the diode it replaces
Cvctrl vctrl gnd 30f

* phase in cycles
* The 1 nF capacitor is charged at f x 1 nA, so its voltage counts cycles. The current is held at zero
* in the operating point (time = 0), because the node has no other dc path than the 1 T leak. u(0) is 0.5
* in ngspice, so the test is written out.
Bphase gnd phase I = time > 0 ? v(enable) * 1e-9 * funit * (48 + v(code))
+ * (1 + kt1*v(vctrl,vmid) + kt2*v(vctrl,vmid)*v(vctrl,vmid)) : 0
Cphase phase gnd 1n
Rphase phase gnd 1T

* taps, 45 degrees a stage
Bs0 s0 gnd V = tanh(sharpness*sin(6.283185307179586*v(phase,gnd))) / tanh(sharpness)
Bs1 s1 gnd V = tanh(sharpness*sin(6.283185307179586*(v(phase,gnd) - 0.125))) / tanh(sharpness)
Bs2 s2 gnd V = tanh(sharpness*sin(6.283185307179586*(v(phase,gnd) - 0.25))) / tanh(sharpness)
Bs3 s3 gnd V = tanh(sharpness*sin(6.283185307179586*(v(phase,gnd) - 0.375))) / tanh(sharpness)
B0p x0p gnd V = v(vcc,gnd) - v(vcc,vswing)*(1 - v(s0,gnd))/2
B0n x0n gnd V = v(vcc,gnd) - v(vcc,vswing)*(1 + v(s0,gnd))/2
B1p x1p gnd V = v(vcc,gnd) - v(vcc,vswing)*(1 - v(s1,gnd))/2
B1n x1n gnd V = v(vcc,gnd) - v(vcc,vswing)*(1 + v(s1,gnd))/2
B2p x2p gnd V = v(vcc,gnd) - v(vcc,vswing)*(1 - v(s2,gnd))/2
B2n x2n gnd V = v(vcc,gnd) - v(vcc,vswing)*(1 + v(s2,gnd))/2
B3p x3p gnd V = v(vcc,gnd) - v(vcc,vswing)*(1 - v(s3,gnd))/2
B3n x3n gnd V = v(vcc,gnd) - v(vcc,vswing)*(1 + v(s3,gnd))/2
Bmid xmid gnd V = v(vcc,gnd) - v(vcc,vswing)/2

* output resistance and wire, which also give the edges a finite slope
R0p x0p ph0p {rout}
R0n x0n ph0n {rout}
R1p x1p ph1p {rout}
R1n x1n ph1n {rout}
R2p x2p ph2p {rout}
R2n x2n ph2n {rout}
R3p x3p ph3p {rout}
R3n x3n ph3n {rout}
Rmid xmid phmid {rout}
C0p ph0p gnd {cout}
C0n ph0n gnd {cout}
C1p ph1p gnd {cout}
C1n ph1n gnd {cout}
C2p ph2p gnd {cout}
C2n ph2n gnd {cout}
C3p ph3p gnd {cout}
C3n ph3n gnd {cout}
Cmid phmid gnd {cout}

* supply current
Bicc vcc gnd I = icc * v(enable)

.ends ring_behavioural
