solidquad quadrature trim, ring to quad_detector with the trim search of pll_ctrl
.include {{header}}
.include {{netlist}}
.include {{kitcells}}
.include $ROOT/cells/divider_main.sp
.include $ROOT/cells/divider_mode.sp

* supplies, lane loads on their own rail
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vlane vlane 0 {vdd}

* bias
Xbias iref_ring iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2
+ iref_bufi iref_bufq iref_detect vmid vswing vcc 0 bias

* ring held open-loop at its 2.5 GHz point, ring_en pulsed low once to kick it
Vhold vctrl 0 {{vctrl}}
Vband5 band5 0 {{{b5}}*vdd}
Vband4 band4 0 {{{b4}}*vdd}
Vband3 band3 0 {{{b3}}*vdd}
Vband2 band2 0 {{{b2}}*vdd}
Vband1 band1 0 {{{b1}}*vdd}
Vband0 band0 0 {{{b0}}*vdd}
Vring_en ring_en_source 0 PULSE({vdd} 0 20p 30p 30p {{kick}} 1)
Rring_en ring_en_source ring_en 50
Xring vctrl vmid vswing iref_ring band5 band4 band3 band2 band1 band0 ring_en icp
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid mode_in vcc vdd 0 ring
XCw_ph1p ph1p 0 cparasitic c=10f
XCw_ph1n ph1n 0 cparasitic c=10f
XCw_ph3p ph3p 0 cparasitic c=10f
XCw_ph3n ph3n 0 cparasitic c=10f
Xdummy_ph3 ph3p ph3n vcc 0 cml_div2_dummy

* pump reference pin on the diode that cp has
XMicp icp icp 0 0 sg13_hv_nmos w=6u l=2u m=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* dividers, mode divider off
Xdivmain ph1p ph1n fb iref_main0 iref_main1 iref_main2 vcc vdd 0 divider_main
Xdivmode mode_in phmid mode mode_en iref_mode0 iref_mode1 iref_mode2 vcc vdd 0 divider_mode
Rmode_en mode_en 0 1k

* reference through 50 ohm, buffered and divided to the logic clock
Vref refsource 0 PULSE(0 {vdd} {{ref_delay}} 40p 40p {{ref_high}} {{ref_period}})
Rref refsource ref 50
Xrefbuf1 refb ref vdd 0 sg13g2_inv_2
Xrefbuf2 refin refb vdd 0 sg13g2_inv_4
XCw_ref refin 0 cparasitic c=15f
Xrefdiv refin clk vdd 0 refdiv

* outputs and detector
{{buffers}}
Xdetect i_p i_n q_p q_n qd_swap clk qd_out iref_detect vcc vdd 0 quad_detector
.include $ROOT/benches/loop_lanes.sp

* trim search in Icarus
* d_cosim lists each vector from its top bit down: clk, rst_n, start, qd_out in, then qtrim[5:0], qd_swap,
* busy, mean applied, the unswapped code, the swapped code and the mean out.
Vrst_n rst_source 0 PWL(0 0 {{reset_end}} 0 {{reset_rise}} {vdd})
Vstart start_source 0 PWL(0 0 {{start}} 0 {{start_rise}} {vdd})
Ato_logic [clk rst_source start_source qd_out] [d_clk d_rst_n d_start d_qd] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
Atrim [d_clk d_rst_n d_start d_qd]
+ [d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_swap d_busy d_applied d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0 d_mean5 d_mean4 d_mean3 d_mean2 d_mean1 d_mean0] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["{{vvp}}"] delay=100p
Afrom_logic [d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_swap] [s_q5 s_q4 s_q3 s_q2 s_q1 s_q0 s_swap] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* The flip-flops of pll_ctrl drive qtrim and qd_swap, so a kit buffer stands for each output stage.
Xdrive_q5 qtrim5 s_q5 vdd 0 sg13g2_buf_1
Xdrive_q4 qtrim4 s_q4 vdd 0 sg13g2_buf_1
Xdrive_q3 qtrim3 s_q3 vdd 0 sg13g2_buf_1
Xdrive_q2 qtrim2 s_q2 vdd 0 sg13g2_buf_1
Xdrive_q1 qtrim1 s_q1 vdd 0 sg13g2_buf_1
Xdrive_q0 qtrim0 s_q0 vdd 0 sg13g2_buf_1
Xdrive_swap qd_swap s_swap vdd 0 sg13g2_buf_1
XCw_q5 qtrim5 0 cparasitic c=10f
XCw_q4 qtrim4 0 cparasitic c=10f
XCw_q3 qtrim3 0 cparasitic c=10f
XCw_q2 qtrim2 0 cparasitic c=10f
XCw_q1 qtrim1 0 cparasitic c=10f
XCw_q0 qtrim0 0 cparasitic c=10f
XCw_swap qd_swap 0 cparasitic c=10f

* read-back of the search state, outside the circuit
Aread [d_busy d_applied d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0
+ d_mean5 d_mean4 d_mean3 d_mean2 d_mean1 d_mean0]
+ [busy applied lo5 lo4 lo3 lo2 lo1 lo0 hi5 hi4 hi3 hi2 hi1 hi0 mean5 mean4 mean3 mean2 mean1 mean0] from_logic
Rbusy busy 0 1meg
Rapplied applied 0 1meg
Rlo5 lo5 0 1meg
Rlo4 lo4 0 1meg
Rlo3 lo3 0 1meg
Rlo2 lo2 0 1meg
Rlo1 lo1 0 1meg
Rlo0 lo0 0 1meg
Rhi5 hi5 0 1meg
Rhi4 hi4 0 1meg
Rhi3 hi3 0 1meg
Rhi2 hi2 0 1meg
Rhi1 hi1 0 1meg
Rhi0 hi0 0 1meg
Rmean5 mean5 0 1meg
Rmean4 mean4 0 1meg
Rmean3 mean3 0 1meg
Rmean2 mean2 0 1meg
Rmean1 mean1 0 1meg
Rmean0 mean0 0 1meg

* merged starting state
.include {{initial}}
* reltol 1e-2 keeps the edge spacings within 0.05 degree of a run at 1e-3 in about half the time.
* A larger chgtol moves them by up to 0.1 degree.
.options method=trap reltol=1e-2 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.tran {{step}} {{stop}} 0 {{max_step}}

.control
save {{vectors}}
run
wrdata {{waves}} {{vectors}}
.endc
.end
