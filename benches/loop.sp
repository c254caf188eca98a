solidquad closed loop, every block on transistors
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

* reference through 50 ohm, its edges placed against fb
Vref refsource 0 PWL({{ref_wave}})
Rref refsource ref 50

* controls as static levels, ring_en pulsed low once to kick the ring, cp_en held for the whole run
Vring_en ring_en_source 0 PULSE({vdd} 0 20p 30p 30p {{kick}} 1)
Rring_en ring_en_source ring_en 50
Vcp_en cp_en 0 {{{pump}}*vdd}
Vband5 band5 0 {{{b5}}*vdd}
Vband4 band4 0 {{{b4}}*vdd}
Vband3 band3 0 {{{b3}}*vdd}
Vband2 band2 0 {{{b2}}*vdd}
Vband1 band1 0 {{{b1}}*vdd}
Vband0 band0 0 {{{b0}}*vdd}
Rmode_en mode_en 0 1k
Rpreset preset 0 1k
Rqtrim5 qtrim5 vdd 1k
Rqtrim4 qtrim4 0 1k
Rqtrim3 qtrim3 0 1k
Rqtrim2 qtrim2 0 1k
Rqtrim1 qtrim1 0 1k
Rqtrim0 qtrim0 0 1k
Rqd_swap qd_swap 0 1k
Rdc_shift1 dc_shift1 0 1k
Rdc_shift0 dc_shift0 0 1k

* every port of the top on the net of its own name
{{dut}}

.include $ROOT/benches/loop_lanes.sp

* merged starting state
.include {{initial}}
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.tran {{step}} {{stop}} 0 {{max_step}}

.control
save v(fb) v(xdut.fbin) v(xdut.ph1p) v(xdut.ph1n) v(xdut.refin) v(xdut.vctrl) v(xdut.xfilter.zero) i(vcc) i(vdd)
run
wrdata {{waves}} v(xdut.refin) v(xdut.fbin) v(fb) v(xdut.ph1p) v(xdut.ph1n) v(xdut.vctrl) v(xdut.xfilter.zero) i(vcc) i(vdd)
.endc
.end
