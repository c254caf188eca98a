solidquad loop start, one group of blocks fed from the bias operating point
.include {{header}}
.include {{netlist}}
.include {{kitcells}}
.include $ROOT/cells/divider_main.sp
.include $ROOT/cells/divider_mode.sp

* bias operating point, held control voltage and levels of the controls
.param vhold={{vctrl}} vmid_hold={{vmid}} vswing_hold={{vswing}} pump={{pump}}
.param b5={{b5}} b4={{b4}} b3={{b3}} b2={{b2}} b1={{b1}} b0={{b0}}
.param {{currents}}
.param icp_pin={{icp_pin}}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
.include $ROOT/benches/loop_cut_{{group}}.sp

.options method=trap noopiter
.control
op
print all > {{solution}}
.endc
.end
