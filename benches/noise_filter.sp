* solidquad loop filter noise at vctrl, preset off
.include {{header}}
.include {{netlist}}
{{kit}}

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* bias
{{bias}}

XTIE preset vdd 0 sg13g2_tielo
XLF vctrl vmid preset vcc vdd 0 loop_filter
.options noopiter

* The pump drives vctrl as a current, so the filter's noise is read open. A 1 Tohm path sets the
* floating node for the operating point, and its own noise stays far below the resistor's.
iac 0 vctrl dc 0 ac 1
rdc vmid_dc vctrl 1e12
vmid_dc vmid_dc 0 {{vctrl}}

.control
noise v(vctrl) iac {{sweep}}
setplot previous
wrdata noise_filter.txt onoise_spectrum
.endc
.end
