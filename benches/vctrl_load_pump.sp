* solidquad load of the enabled pump on vctrl at the lock point, the pfd idle
.include {{header}}
.include {{netlist}}
{{kit}}
* gmin stepping from the start, as in the pump's noise deck
.options noopiter

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* bias
{{bias}}

* up and dn low, as between the pulses of every locked cycle
vup_in up_drive 0 {vdd}
vupb_in upb_drive 0 0
vdn_in dn_drive 0 {vdd}
vdnb_in dnb_drive 0 0
XDUP up up_drive vdd 0 sg13g2_inv_1
XDUPB upb upb_drive vdd 0 sg13g2_inv_1
XDDN dn dn_drive vdd 0 sg13g2_inv_1
XDDNB dnb dnb_drive vdd 0 sg13g2_inv_1
XTIE cp_en vdd 0 sg13g2_tiehi

XCP up upb dn dnb cp_en vctrl ibias vcc vdd 0 cp

* vctrl held at the lock point with a 1 V ac drive, so that the source's current is the pump's admittance
vpump_ctl vctrl 0 dc {{vctrl}} ac 1

.control
ac dec 10 100k 100meg
let f = real(frequency)
let c_pump = -imag(i(vpump_ctl)) / (2 * pi * f)
wrdata vctrl_load_pump.txt c_pump
.endc
.end
