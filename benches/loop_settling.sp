solidquad settling loop, behavioural oscillator and divider
.include {{header}}
.include {{netlist}}
.include {{kitcells}}
.include $ROOT/models/ring_behavioural.sp
.include $ROOT/models/divider_behavioural.sp

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* reference through 50 ohm and the top's buffer
Vref refsource 0 PULSE(0 {vdd} {{ref_delay}} 40p 40p {{ref_high}} {{ref_period}})
Rref refsource ref 50
Xrefbuf1 refb ref vdd 0 sg13g2_inv_2
Xrefbuf2 refin refb vdd 0 sg13g2_inv_4
XCw_ref refin 0 cparasitic c=15f

* controls
Vring_en ring_en_source 0 PWL(0 0 {{ring_on}} 0 {{ring_on_end}} {vdd})
Rring_en ring_en_source ring_en 1k
Vcp_en cp_en_source 0 PWL(0 0 {{pump_on}} 0 {{pump_on_end}} {vdd})
Rcp_en cp_en_source cp_en 1k
Rband5 band5 {{band5}} 1k
Rband4 band4 {{band4}} 1k
Rband3 band3 {{band3}} 1k
Rband2 band2 {{band2}} 1k
Rband1 band1 {{band1}} 1k
Rband0 band0 {{band0}} 1k
Rpreset preset 0 1k

* bias, the branches of the left-out blocks end in 1 V sinks
Xbias iref_ring iref_pump iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2
+ iref_bufi iref_bufq iref_detect vmid vswing vcc 0 bias
Vsink_mode0 iref_mode0 0 1.0
Vsink_mode1 iref_mode1 0 1.0
Vsink_mode2 iref_mode2 0 1.0
Vsink_bufi iref_bufi 0 1.0
Vsink_bufq iref_bufq 0 1.0
Vsink_detect iref_detect 0 1.0

* oscillator and divider models, fitted at this corner
Xring vctrl vmid vswing iref_ring band5 band4 band3 band2 band1 band0 ring_en
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid vcc vdd 0 ring_behavioural {{ring_fit}}
XCw_ph1p ph1p 0 cparasitic c=10f
XCw_ph1n ph1n 0 cparasitic c=10f
Xdivmain ph1p ph1n fb iref_main0 iref_main1 iref_main2 vcc vdd 0 divider_behavioural {{divider_fit}}

* loop
Xpfd refin fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cp_en vctrl iref_pump vcc vdd 0 cp
Xfilter vctrl vmid preset vcc vdd 0 loop_filter
Xrefdiv refin clk vdd 0 refdiv

.ic {{initial}}
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.tran {{step}} {{stop}} 0 {{max_step}}

.control
save v(refin) v(fb) v(ph0p) v(ph0n) v(vctrl) v(up) v(dn) i(vcc) i(vdd)
run
wrdata {{waves}} v(refin) v(fb) v(ph0p) v(ph0n) v(vctrl) v(up) v(dn) i(vcc) i(vdd)
.endc
.end
