* solidquad ring band step, stages held balanced
.include {{header}}
.include {{netlist}}

vring vcc_ring 0 {vcc}
vbench vcc 0 {vcc}
vdd vdd 0 {vdd}

vctl vctrl 0 {{vctrl}}
vb5 band5 0 {{band5}}
vb4 band4 0 {{band4}}
vb3 band3 0 {{band3}}
vb2 band2 0 {{band2}}
vb1 band1 0 {{band1}}
vb0 band0 0 {{band0}}

* bias
{{bias}}

* The ring's own dac, tails, replica and stages, with every stage input held at the balanced
* output level so that nothing oscillates and the step can be taken with long time steps.
vlevel level 0 {{level}}
XD iref_ring band5 band4 band3 band2 band1 band0 vbn vmid vcc_ring 0 ring_dac
XR vswing vload vbn vmid vcc_ring 0 ring_replica
XC1 vbn 0 cparasitic c=20f
XC2 vload 0 cparasitic c=20f
XS0 level level level level o0p o0n im0 ia0 vload vcc_ring 0 ring_stage
XS1 level level level level o1p o1n im1 ia1 vload vcc_ring 0 ring_stage
XS2 level level level level o2p o2n im2 ia2 vload vcc_ring 0 ring_stage
XS3 level level level level o3p o3n im3 ia3 vload vcc_ring 0 ring_stage
XT0 im0 ia0 vctrl vmid vbn 0 ring_tail
XT1 im1 ia1 vctrl vmid vbn 0 ring_tail
XT2 im2 ia2 vctrl vmid vbn 0 ring_tail
XT3 im3 ia3 vctrl vmid vbn 0 ring_tail
XP0 o0p o0n t0p t0n vload vbn vmid vcc_ring 0 ring_tap
XP1 o1p o1n t1p t1n vload vbn vmid vcc_ring 0 ring_tap
XP2 o2p o2n t2p t2n vload vbn vmid vcc_ring 0 ring_tap
XP3 o3p o3n t3p t3n vload vbn vmid vcc_ring 0 ring_tap
XM phmid vload vbn vmid vcc_ring 0 ring_midlevel

.options method=trap

{{start}}

.control
{{analysis}}
.endc
.end
