phase-domain ring and divider at a fixed control voltage, then stepped, and one held off until 20 ns
.include $ROOT/models/ring_divider_phase.sp
.param vdd=1.2 vcc=2.5
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vmid vmid 0 1.4
Vctrl vctrl 0 PWL(0 1.4 100n 1.4 100.1n 1.6)
Vb5 b5 0 0
Vb4 b4 0 {vdd}
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}
Ven en 0 PWL(0 0 20n 0 20.05n {vdd})
Im0 vcc im0 80u
Im1 vcc im1 50u
Im2 vcc im2 30u
XP vctrl vmid im0 im1 im2 b5 b4 b3 b2 b1 b0 vdd fb phase vcc vdd 0 ring_divider_phase
+ funit=40e6 base=36 kt1=0.06 kt2=0.01 delay=100p phase0=4
XL vmid vmid jm0 jm1 jm2 b5 b4 b3 b2 b1 b0 en fb2 phase2 vcc vdd 0 ring_divider_phase
+ funit=40e6 base=20 kt1=0.06 kt2=0.01
Im0b vcc jm0 80u
Im1b vcc jm1 50u
Im2b vcc jm2 30u
.options method=trap
.tran 5p 200n 0 20p
.control
run
wrdata {{waves}} v(fb) v(phase) v(fb2) v(phase2)
.endc
.end
