solidquad closed loop
.include {{header}}
.include {{netlist}}
.include {{kitcells}}
.include $ROOT/cells/divider_main.sp
.include $ROOT/cells/divider_mode.sp
.include $ROOT/cells/solidquad.sp

* supplies, lane loads on their own rail
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vlane vlane 0 {vdd}

* reference through 50 ohm
Vref refsource 0 PULSE(0 {vdd} {{ref_delay}} 40p 40p {{ref_high}} {{ref_period}})
Rref refsource ref 50

* controls as static levels, ring_en pulsed low once to kick the ring, cp_en stepped
Vring_en ring_en_source 0 PULSE({vdd} 0 20p 30p 30p {{kick}} 1)
Rring_en ring_en_source ring_en 50
Vcp_en cp_en_source 0 PWL(0 0 {{pump_on}} 0 {{pump_on_end}} {vdd})
Rcp_en cp_en_source cp_en 1k
Rband5 band5 {{band5}} 1k
Rband4 band4 {{band4}} 1k
Rband3 band3 {{band3}} 1k
Rband2 band2 {{band2}} 1k
Rband1 band1 {{band1}} 1k
Rband0 band0 {{band0}} 1k
Rmode_en mode_en 0 1k
Rpreset preset 0 1k
Rqtrim4 qtrim4 vdd 1k
Rqtrim3 qtrim3 0 1k
Rqtrim2 qtrim2 0 1k
Rqtrim1 qtrim1 0 1k
Rqtrim0 qtrim0 0 1k
Rqd_swap qd_swap 0 1k

Xdut ref band5 band4 band3 band2 band1 band0 ring_en mode_en cp_en preset
+ qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 qd_swap
+ i_p i_n q_p q_n fb mode qd_out dc_i dc_q clk vcc vdd 0 solidquad

* lane loads
Xload_ip1 li1 i_p vlane 0 sg13g2_inv_4
Xload_ip2 li2 i_p vlane 0 sg13g2_inv_4
Xload_ip3 li3 i_p vlane 0 sg13g2_inv_4
Xload_ip4 li4 i_p vlane 0 sg13g2_inv_4
Xload_in1 li5 i_n vlane 0 sg13g2_inv_4
Xload_in2 li6 i_n vlane 0 sg13g2_inv_4
Xload_in3 li7 i_n vlane 0 sg13g2_inv_4
Xload_in4 li8 i_n vlane 0 sg13g2_inv_4
Xload_qp1 lq1 q_p vlane 0 sg13g2_inv_4
Xload_qp2 lq2 q_p vlane 0 sg13g2_inv_4
Xload_qp3 lq3 q_p vlane 0 sg13g2_inv_4
Xload_qp4 lq4 q_p vlane 0 sg13g2_inv_4
Xload_qn1 lq5 q_n vlane 0 sg13g2_inv_4
Xload_qn2 lq6 q_n vlane 0 sg13g2_inv_4
Xload_qn3 lq7 q_n vlane 0 sg13g2_inv_4
Xload_qn4 lq8 q_n vlane 0 sg13g2_inv_4
XCw_ip i_p 0 cparasitic c=50f
XCw_in i_n 0 cparasitic c=50f
XCw_qp q_p 0 cparasitic c=50f
XCw_qn q_n 0 cparasitic c=50f

{{initial}}
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.tran {{step}} {{stop}} 0 {{max_step}}

.control
save v(fb) v(i_p) v(i_n) v(xdut.ph1p) v(xdut.ph1n) v(xdut.refin) v(xdut.vctrl) v(xdut.xfilter.zero) i(vcc) i(vdd)
run
wrdata {{waves}} v(xdut.refin) v(fb) v(i_p) v(i_n) v(xdut.ph1p) v(xdut.ph1n) v(xdut.vctrl) v(xdut.xfilter.zero) i(vcc) i(vdd)
.endc
.end
