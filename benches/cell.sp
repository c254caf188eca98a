* solidquad ring stage, opened, small-signal testbench
.include {{header}}
.include {{netlist}}
.include {{parts}}

vbench vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias
{{bias}}

* tail currents and load bias as in the ring
vb5 band5 0 {{band5}}
vb4 band4 0 {{band4}}
vb3 band3 0 {{band3}}
vb2 band2 0 {{band2}}
vb1 band1 0 {{band1}}
vb0 band0 0 {{band0}}
XD iref_ring band5 band4 band3 band2 band1 band0 vbn vmid vcc 0 ring_dac
XR vswing vload vbn vmid vcc 0 ring_replica
XCvbn vbn 0 cparasitic c=20f
XCvload vload 0 cparasitic c=20f

* inputs at the balanced output level of a stage
vinp inp 0 dc {{level}} ac 0.5 0
vinn inn 0 dc {{level}} ac 0.5 180
vauxp auxp 0 dc {{level}} ac 0.5 {{lead}}
vauxn auxn 0 dc {{level}} ac 0.5 {{lead_n}}
vquiet quiet 0 dc {{level}}

* stage under test
Xdut inp inn auxp auxn outp outn im0 ia0 vload vcc 0 ring_stage
XT0 im0 ia0 vmid vmid vbn 0 ring_tail

* its loads: the next stage's main pair, the auxiliary pair two stages on, a tap and the kick devices
Xnext outp outn quiet quiet n1p n1n im1 ia1 vload vcc 0 ring_stage
XT1 im1 ia1 vmid vmid vbn 0 ring_tail
Xafter quiet quiet outp outn n2p n2n im2 ia2 vload vcc 0 ring_stage
XT2 im2 ia2 vmid vmid vbn 0 ring_tail
Xtap outp outn tapp tapn vload vbn vmid vcc 0 ring_tap
XCtapp tapp 0 cparasitic c=30f ; estimated buffer or divider input and wire
XCtapn tapn 0 cparasitic c=30f
XKp outp 0 0 0 sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
XKn outn 0 0 0 sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u

* the first Newton pass from zero fails at ss_hot, and gmin stepping then reports a singular matrix
.nodeset v(vbe)={{vbe}} v(rvbe)={{vbe}} v(vload)={vcc-0.9} v(vbn)=0.38 v(outp)={vcc-0.11} v(outn)={vcc-0.11}
+ v(im0)={vcc-0.9} v(ia0)={vcc-0.9} v(im1)={vcc-0.9} v(ia1)={vcc-0.9} v(im2)={vcc-0.9} v(ia2)={vcc-0.9}

.control
op
print v(outp) v(outn) v(vload) v(vbn) v(im0) v(ia0)
ac dec {{points}} {{fstart}} {{fstop}}
let dm = (v(outp) - v(outn)) / (v(inp) - v(inn))
let dm_re = real(dm)
let dm_im = imag(dm)
wrdata dm.dat dm_re dm_im
alter @vinn[acphase] = 0
alter @vauxp[acphase] = 0
alter @vauxn[acphase] = 0
ac dec {{points}} {{fstart}} {{fstop}}
let cm = (v(outp) + v(outn)) / (v(inp) + v(inn))
let cm_re = real(cm)
let cm_im = imag(cm)
wrdata cm.dat cm_re cm_im
.endc
.end
