solidquad pump current, the ring's copy of the band current
.include {{header}}
.include {{netlist}}

Vcc vcc 0 {vcc}
Xbias iref_ring iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2
+ iref_bufi iref_bufq iref_detect vmid vswing vcc 0 bias
XCw_vmid vmid 0 cparasitic c=1p
Vsink_main0 iref_main0 0 1.0
Vsink_main1 iref_main1 0 1.0
Vsink_main2 iref_main2 0 1.0
Vsink_mode0 iref_mode0 0 1.0
Vsink_mode1 iref_mode1 0 1.0
Vsink_mode2 iref_mode2 0 1.0
Vsink_bufi iref_bufi 0 1.0
Vsink_bufq iref_bufq 0 1.0
Vsink_detect iref_detect 0 1.0

* band code as in the ring, copy into the pump's pin level
Vband5 band5 0 {{{b5}}*vdd}
Vband4 band4 0 {{{b4}}*vdd}
Vband3 band3 0 {{{b3}}*vdd}
Vband2 band2 0 {{{b2}}*vdd}
Vband1 band1 0 {{{b1}}*vdd}
Vband0 band0 0 {{{b0}}*vdd}
Xdac iref_ring band5 band4 band3 band2 band1 band0 vbn vmid vcc 0 ring_dac
Xcopy icp vbn vmid vcc 0 ring_pump_copy
Vsense_icp icp 0 {{icp_pin}}

.options method=trap
.control
op
print all > {{solution}}
.endc
.end
