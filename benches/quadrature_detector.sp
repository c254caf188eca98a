solidquad quad_detector alone, quadrature clocks with a stepped phase error
.include {{header}}
.include {{netlist}}
.include {{kitcells}}

* supplies, lane loads on their own rail
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vlane vlane 0 {vdd}

* bias cell
{{bias}}

* the last three inverters of an out_buffer chain
.subckt drive in out vdd
XM2n a in 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.72p as=1.2p pd=4.6u ps=9.2u
XM2p a in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.08p as=1.8p pd=6.6u ps=13.2u
XM3n b a 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.44p as=2.4p pd=8.6u ps=17.2u
XM3p b a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.16p as=3.6p pd=12.6u ps=25.2u
XM4n out b 0 0 sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.16p as=2.88p pd=13.6u ps=20.4u
XM4p out b vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.24p as=4.32p pd=19.6u ps=29.4u
XCa a 0 cparasitic c=3f
XCb b 0 cparasitic c=5f
.ends drive

* clock sources, inverted because the chain inverts
Vi si 0 PWL({{i_wave}})
Vib sib 0 PWL({{ib_wave}})
Vq sq 0 PWL({{q_wave}})
Vqb sqb 0 PWL({{qb_wave}})
Rsi si di 50
Rsib sib dib 50
Rsq sq dq 50
Rsqb sqb dqb 50
Xdi di i_p vdd drive
Xdib dib i_n vdd drive
Xdq dq q_p vdd drive
Xdqb dqb q_n vdd drive
.include $ROOT/benches/loop_lanes.sp

* logic clock through 50 ohm and two kit inverters
Vclk sclk 0 PULSE(0 {vdd} {{clk_delay}} 50p 50p 6.35n 12.8n)
Rclk sclk clkin 50
Xclk1 clkb clkin vdd 0 sg13g2_inv_2
Xclk2 clk clkb vdd 0 sg13g2_inv_4
XCw_clk clk 0 cparasitic c=30f

* detector on its own supply sources, its output into a flip-flop's input load
Vswap swap_source 0 {{swap}}
Rswap swap_source qd_swap 1k
Vdetect_cc vcc vcc_detect 0
Vdetect_dd vdd vdd_detect 0
Xdetect i_p i_n q_p q_n qd_swap clk qd_out ibias vcc_detect vdd_detect 0 quad_detector
Xload qd_load qd_out vdd 0 sg13g2_inv_1

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.control
save v(i_p) v(q_p) v(clk) v(qd_out) v(xdetect.fx) v(xdetect.fy) v(xdetect.xaverage.ax) v(xdetect.xaverage.ay) v(xdetect.xdecide.px) v(xdetect.xdecide.py) i(vdetect_cc) i(vdetect_dd)
tran {{step}} {{stop}} 0 {{step}}
wrdata {{waves}} v(i_p) v(q_p) v(clk) v(qd_out) v(xdetect.fx) v(xdetect.fy) v(xdetect.xaverage.ax) v(xdetect.xaverage.ay) v(xdetect.xdecide.px) v(xdetect.xdecide.py) i(vdetect_cc) i(vdetect_dd)
.endc
.end
