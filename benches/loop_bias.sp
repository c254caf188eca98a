solidquad bias operating point for the loop start
.include {{header}}
.include {{netlist}}

Vcc vcc 0 {vcc}
Xbias iref_ring iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2
+ iref_bufi iref_bufq iref_detect vmid vswing vcc 0 bias
XCw_vmid vmid 0 cparasitic c=1p

* pin loads like the receiving diodes, each behind a current sense
{{loads}}

.options method=trap
.control
op
print all > {{solution}}
.endc
.end
