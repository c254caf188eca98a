* solidquad quadrature testbench, ring to quad_detector at one Q trim code
.include {{header}}
.include {{netlist}}
.include {{kitcells}}
.include $ROOT/cells/divider_mode.sp

* supplies, the ring on its own source
vring vcc_ring 0 {vcc}
vbench vcc 0 {vcc}
vdd vdd 0 {vdd}
vlane vlane 0 {vdd}

* control voltage at the lock point, through the loop filter from a high-impedance source
vhold hold 0 {{vctrl}}
rhold hold vctrl 100k
Xfilter vctrl vmid preset vcc vdd 0 loop_filter
rpreset preset 0 1k

* band and enable
vb5 band5 0 {{band5}}
vb4 band4 0 {{band4}}
vb3 band3 0 {{band3}}
vb2 band2 0 {{band2}}
vb1 band1 0 {{band1}}
vb0 band0 0 {{band0}}
ven enable 0 {{enable}}
ren enable ring_en 50

* bias
{{bias}}

Xring vctrl vmid vswing iref_ring band5 band4 band3 band2 band1 band0 ring_en icp
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid mode_in vcc_ring vdd 0 ring

* pump reference diode, as in cp
vicp icp icp_pin 0
XNicp icp_pin icp_pin 0 0 sg13_hv_nmos w=6u l=2u m=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* main divider's first stage on ph1, the next latch as 20 fF
XCw_ph1p ph1p 0 cparasitic c=10f
XCw_ph1n ph1n 0 cparasitic c=10f
Xmain ph1p ph1n d2p d2n iref_main0 vcc 0 cml_div2
XCd2p d2p 0 cparasitic c=20f
XCd2n d2n 0 cparasitic c=20f

* mode divider's first stage on mode_in against phmid, ph3 loaded as ph1
XCw_ph3p ph3p 0 cparasitic c=10f
XCw_ph3n ph3n 0 cparasitic c=10f
XQdummy ph3p ph3n vcc 0 cml_div2_dummy
Xmode mode_in phmid m2p m2n iref_mode0 vcc 0 cml_div2_direct
XCm2p m2p 0 cparasitic c=20f
XCm2n m2n 0 cparasitic c=20f

* logic clock, 78.125 MHz through 50 ohm and two kit inverters
vclk clk_source 0 pulse(0 {vdd} {{clk_delay}} 50p 50p 6.35n 12.8n)
rclk clk_source clk_in 50
Xclk1 clk_b clk_in vdd 0 sg13g2_inv_2
Xclk2 clk clk_b vdd 0 sg13g2_inv_4
XCw_clk clk 0 cparasitic c=15f

* Q trim code and qd_swap, each from a kit buffer as from a flip-flop of pll_ctrl
.param code5={{code5}} code4={{code4}} code3={{code3}} code2={{code2}} code1={{code1}} code0={{code0}}
vq5 sq5 0 {code5*vdd}
vq4 sq4 0 {code4*vdd}
vq3 sq3 0 {code3*vdd}
vq2 sq2 0 {code2*vdd}
vq1 sq1 0 {code1*vdd}
vq0 sq0 0 {code0*vdd}
vswap sswap 0 pwl({{swap}})
Xdrive_q5 qtrim5 sq5 vdd 0 sg13g2_buf_1
Xdrive_q4 qtrim4 sq4 vdd 0 sg13g2_buf_1
Xdrive_q3 qtrim3 sq3 vdd 0 sg13g2_buf_1
Xdrive_q2 qtrim2 sq2 vdd 0 sg13g2_buf_1
Xdrive_q1 qtrim1 sq1 vdd 0 sg13g2_buf_1
Xdrive_q0 qtrim0 sq0 vdd 0 sg13g2_buf_1
Xdrive_swap qd_swap sswap vdd 0 sg13g2_buf_1

* I and Q with their lane loads, shifts off, each duty comparator into a logic input
{{outputs}}
rshift shift 0 1k
Xdc_i dc_i_b dc_i vdd 0 sg13g2_inv_1
Xdc_q dc_q_b dc_q vdd 0 sg13g2_inv_1

* detector on the delivered outputs, its decision into the synchroniser's input
Xdetect i_p i_n q_p q_n qd_swap clk qd_out iref_detect vcc vdd 0 quad_detector
Xqd qd_b qd_out vdd 0 sg13g2_inv_1

.include {{start}}

* reltol 1e-2 keeps the edge spacings within 0.05 degree of a run at 1e-3 in about half the time.
* A larger chgtol moves them by up to 0.1 degree.
.options method=trap reltol=1e-2 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt={{rshunt}}
.control
save {{vectors}}
tran {{step}} {{stop}} 0 {{maxstep}}
wrdata {{waves}} {{vectors}}
wrnodev {{state}}
{{devices}}
rusage time
.endc
.end
