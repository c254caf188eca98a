* solidquad bias block noise: the ring's reference current, vmid and vswing
.include {{header}}
.include {{netlist}}
* gmin stepping from the start: the plain Newton operating point of the bias core diverges at ss_hot
.options noopiter

vvcc vcc 0 dc {vcc} ac 1
Xbias iref_ring iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2
+ iref_bufi iref_bufq iref_detect vmid vswing vcc 0 bias
XCw_vmid vmid 0 cparasitic c=0.1p

* iref_ring into a copy of the ring's reference diode, its current sensed; the other pins on small diodes
vs_iref_ring iref_ring ring_ref_in 0
hsense sense 0 vs_iref_ring 1
{{reference}}
{{loads}}

.control
op
let iref = i(vs_iref_ring)
print iref
noise v(sense) vvcc {{sweep}}
setplot previous
wrdata noise_iref.txt onoise_spectrum
noise v(vmid) vvcc {{sweep}}
setplot previous
wrdata noise_vmid.txt onoise_spectrum
noise v(vswing, vcc) vvcc {{sweep}}
setplot previous
wrdata noise_vswing.txt onoise_spectrum
.endc
.end
