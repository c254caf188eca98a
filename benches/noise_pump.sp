* solidquad pump current noise with up and down both on
.include {{header}}
.include {{netlist}}
{{kit}}
* gmin stepping from the start: the plain Newton operating point of the bias core diverges at ss_hot
.options noopiter

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* bias
{{bias}}

* both sources on, as in the overlap of every locked cycle
vup_in up_drive 0 0
vupb_in upb_drive 0 {vdd}
vdn_in dn_drive 0 0
vdnb_in dnb_drive 0 {vdd}
XDUP up up_drive vdd 0 sg13g2_inv_1
XDUPB upb upb_drive vdd 0 sg13g2_inv_1
XDDN dn dn_drive vdd 0 sg13g2_inv_1
XDDNB dnb dnb_drive vdd 0 sg13g2_inv_1
XTIE cp_en vdd 0 sg13g2_tiehi

XCP up upb dn dnb cp_en vctrl ibias vcc vdd 0 cp

* vctrl held at the lock point, its current sensed
vhold vctrl 0 dc {{vctrl}} ac 1
hsense sense 0 vhold 1

.control
noise v(sense) vhold {{sweep}}
setplot previous
wrdata noise_pump.txt onoise_spectrum
.endc
.end
