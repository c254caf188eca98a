* loop filter impedance seen from vctrl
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

* ac drive, and a 1 Tohm path that sets the floating node at vmid for the operating point
iac 0 vctrl dc 0 ac 1
rdc vmid_dc vctrl 1e12
vmid_dc vmid_dc 0 1.4

.control
ac dec 20 1k 1g
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata pump_filter.txt zr zi
.endc
.end
