* pump current at a held control voltage
.include {{header}}
.include {{netlist}}
{{kit}}
.options method=trap
* gmin stepping from the start: the plain Newton operating point of the bias core diverges at ss_hot
.options noopiter

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vpump_vcc pump_vcc 0 {vcc}
vpump_vdd pump_vdd 0 {vdd}

* bias
{{bias}}

* control voltage held through a resistor
vhold hold 0 {{vctrl}}
rhold hold vctrl 100

* drive pattern: idle, up, down, idle
vup_in up_src 0 pwl(0 {vdd} 30n {vdd} 30.03n 0 60n 0 60.03n {vdd})
vupb_in upb_src 0 pwl(0 0 30n 0 30.03n {vdd} 60n {vdd} 60.03n 0)
vdn_in dn_src 0 pwl(0 {vdd} 60n {vdd} 60.03n 0 90n 0 90.03n {vdd})
vdnb_in dnb_src 0 pwl(0 0 60n 0 60.03n {vdd} 90n {vdd} 90.03n 0)
rup_in up_src up_drive 50
rupb_in upb_src upb_drive 50
rdn_in dn_src dn_drive 50
rdnb_in dnb_src dnb_drive 50
XDUP up up_drive vdd 0 sg13g2_inv_1
XDUPB upb upb_drive vdd 0 sg13g2_inv_1
XDDN dn dn_drive vdd 0 sg13g2_inv_1
XDDNB dnb dnb_drive vdd 0 sg13g2_inv_1
XTIE cp_en vdd 0 sg13g2_tiehi

XCP up upb dn dnb cp_en vctrl ibias pump_vcc pump_vdd 0 cp
XLOAD vctrl 0 cparasitic c=0.7p

.control
tran 20p 120n
let ihold = i(vhold)
wrdata pump_current.txt ihold
.endc
.end
