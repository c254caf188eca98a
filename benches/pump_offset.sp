* pfd, pump and loop filter with the feedback stepped through a ladder of offsets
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

* reference and feedback behind 50 ohm, each through the reference buffer of the top cell
vref ref_src 0 pwl({{ref_pwl}})
vfb fb_src 0 pwl({{fb_pwl}})
rref ref_src ref_drive 50
rfb fb_src fb_drive 50
XREFBUF1 refb ref_drive vdd 0 sg13g2_inv_2
XREFBUF2 ref refb vdd 0 sg13g2_inv_4
XCWREF ref 0 cparasitic c=15f
XFBBUF1 fbb fb_drive vdd 0 sg13g2_inv_2
XFBBUF2 fb fbb vdd 0 sg13g2_inv_4
XCWFB fb 0 cparasitic c=15f

* pump held off until the pfd has seen a pair of edges, while the filter is preset; the off case
* keeps it off for the whole run
ven en_src 0 pwl(0 {vdd} {{enable}} {vdd} {{enable_end}} 0)
ren en_src en_drive 50
XENBUF cp_en en_drive vdd 0 sg13g2_inv_1

XPFD ref fb up upb dn dnb vdd 0 pfd
XCP up upb dn dnb cp_en pump_out ibias pump_vcc pump_vdd 0 cp

* The filter is preset to the end under test and released as the pump is enabled, and C1 keeps it there
* within a few millivolts.
vsense pump_out vctrl 0
vstart start 0 {{vctrl}}
vpreset preset_src 0 pwl(0 0 {{release}} 0 {{release_end}} {vdd})
rpreset preset_src preset_drive 50
XPRESETBUF preset preset_drive vdd 0 sg13g2_inv_1
XLF vctrl start preset vcc vdd 0 loop_filter
* the running ring's steering gates on vctrl, measured by an .ac run of the ring at this band and vctrl
XCRING vctrl 0 cparasitic c={{ring_load}}

.control
tran {{step}} {{stop}}
let isense = i(vsense)
let ipump = -i(vpump_vcc) - i(vpump_vdd)
wrdata pump_offset.txt isense ipump v(up) v(dn) v(vctrl) v(xlf.zero)
.endc
.end
