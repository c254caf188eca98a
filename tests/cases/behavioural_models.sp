behavioural ring and divider at a fixed control voltage, then stepped, and a ring enabled from the start
.include $ROOT/models/ring_behavioural.sp
.include $ROOT/models/divider_behavioural.sp
.param vdd=1.2 vcc=2.5
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vmid vmid 0 1.4
Vctrl vctrl 0 PWL(0 1.4 40n 1.4 40.1n 1.6)
Vswing vswing 0 {vcc-0.3}
Vb5 b5 0 0
Vb4 b4 0 {vdd}
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}
Ven en 0 PWL(0 0 1n 0 1.05n {vdd})
Iref vcc iref 50u
Im0 vcc im0 80u
Im1 vcc im1 50u
Im2 vcc im2 30u
XR vctrl vmid vswing iref b5 b4 b3 b2 b1 b0 en p0p p0n p1p p1n p2p p2n p3p p3n pmid vcc vdd 0 ring_behavioural
+ funit=33.3e6 kt1=0.06 kt2=0.01
XR2 vmid vmid vswing iref2 b5 b4 b3 b2 b1 b0 vdd q0p q0n q1p q1n q2p q2n q3p q3n qmid vcc vdd 0 ring_behavioural
+ funit=33.3e6 kt1=0.06 kt2=0.01
Iref2 vcc iref2 50u
XD p1p p1n fb im0 im1 im2 vcc vdd 0 divider_behavioural
Cfb fb 0 10f
.options method=trap
.tran 2p 80n 0 4p
.control
run
wrdata {{waves}} v(q0p) v(q0n) v(p0p) v(p0n) v(p1p) v(p1n) v(p2p) v(p2n) v(p3p) v(p3n) v(pmid) v(fb)
.endc
.end
