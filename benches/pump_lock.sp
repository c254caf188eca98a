* pfd and pump with the feedback edge offset from the reference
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
vpfd_vdd pfd_vdd 0 {vdd}

* bias
{{bias}}

vhold hold 0 {{vctrl}}
rhold hold vctrl 100

* reference and feedback, 156.25 MHz with 30 ps edges behind 50 ohm
vref ref_src 0 pulse(0 {vdd} 1n 30p 30p 3.17n 6.4n)
vfb fb_src 0 pulse(0 {vdd} {{fb_delay}} 30p 30p 3.17n 6.4n)
rref ref_src ref 50
rfb fb_src fb 50

XPFD ref fb up upb dn dnb pfd_vdd 0 pfd
XTIE cp_en vdd 0 sg13g2_tiehi
XCP up upb dn dnb cp_en vctrl ibias pump_vcc pump_vdd 0 cp
XLOAD vctrl 0 cparasitic c=0.7p

.control
tran 10p {{stop}}n
let ihold = i(vhold)
let ipump = -i(vpump_vcc) - i(vpump_vdd)
let ipfd = -i(vpfd_vdd)
wrdata pump_lock.txt ihold ipump ipfd v(up) v(dn)
.endc
.end
