* solidquad ring impulse sensitivity, charge kicks into stage 0
.include {{header}}
.include {{netlist}}
.include {{kitcells}}

* supplies, the ring on its own source
vring vcc_ring 0 {vcc}
vbench vcc 0 {vcc}
vdd vdd 0 {vdd}

* controls
vctl vctrl 0 {{vctrl}}
vb5 band5 0 {{band5}}
vb4 band4 0 {{band4}}
vb3 band3 0 {{band3}}
vb2 band2 0 {{band2}}
vb1 band1 0 {{band1}}
vb0 band0 0 {{band0}}
ven enable 0 {{enable}}
ren enable ring_en 50

* bias
{{bias}}

Xring vctrl vmid vswing iref_ring band5 band4 band3 band2 band1 band0 ring_en icp
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid mode_in vcc_ring vdd 0 ring

* pump reference diode, as in cp
vicp icp icp_pin 0
XNicp icp_pin icp_pin 0 0 sg13_hv_nmos w=6u l=2u m=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* charge kicks, bench current sources into stage 0's outputs
{{kicks}}
{{holds}}

* I and Q
{{outputs}}

* main divider on ph1
Xmain ph1p ph1n d2p d2n iref_main0 vcc 0 cml_div2
XCd2p d2p 0 cparasitic c=20f ; next latch and wire
XCd2n d2n 0 cparasitic c=20f
XCph1p ph1p 0 cparasitic c=10f
XCph1n ph1n 0 cparasitic c=10f

* mode divider on mode_in against phmid, ph3 loaded as ph1
.include $ROOT/cells/divider_mode.sp
Xmode mode_in phmid m2p m2n iref_mode0 vcc 0 cml_div2_direct
XQdummy ph3p ph3n vcc 0 cml_div2_dummy
XCm2p m2p 0 cparasitic c=20f
XCm2n m2n 0 cparasitic c=20f
XCph3p ph3p 0 cparasitic c=10f
XCph3n ph3n 0 cparasitic c=10f

* A 1 pS shunt on every node lets the operating point converge at ff_cold in the lowest bands,
* where gmin and source stepping both fail. Where even that fails, the run is repeated with 1 nS.
.options method=trap rshunt={{rshunt}}

* The ring's operating point does not converge from zero at every band, so it starts from its balanced
* state. Emitters are set with the bases so that no npn13G2 starts with Vbe near vcc.
.nodeset v(xring.s0p)={vcc-0.11} v(xring.s0n)={vcc-0.11} v(xring.s1p)={vcc-0.11} v(xring.s1n)={vcc-0.11}
+ v(xring.s2p)={vcc-0.11} v(xring.s2n)={vcc-0.11} v(xring.s3p)={vcc-0.11} v(xring.s3n)={vcc-0.11}
+ v(xring.vload)={vcc-0.9} v(xring.vbn)=0.38 v(xring.xd.dfold)={vcc-1.0} v(xring.xd.gref)=0.61
+ v(xring.xr.rep)={vcc-0.32} v(xring.xr.oa)={vcc-0.56} v(xring.xr.lrep)={vcc-1.3} v(xring.xr.lsw)={vcc-1.3}
+ v(xring.xr.eo)=0.4 v(xring.xr.er)={vcc-0.85} v(xring.xm.e)={vcc-0.85}
+ v(xring.im0)={vcc-0.9} v(xring.im1)={vcc-0.9} v(xring.im2)={vcc-0.9} v(xring.im3)={vcc-0.9}
+ v(xring.ia0)={vcc-0.9} v(xring.ia1)={vcc-0.9} v(xring.ia2)={vcc-0.9} v(xring.ia3)={vcc-0.9}
+ v(xring.xp0.e)={vcc-0.95} v(xring.xp1.e)={vcc-0.95} v(xring.xp2.e)={vcc-0.95} v(xring.xp3.e)={vcc-0.95}
+ v(xring.xpc.nfold)={vcc-0.9} v(xring.xpc.ni)=0.5 v(xring.xt0.sa)=0.4 v(xring.xt1.sa)=0.4 v(xring.xt2.sa)=0.4
+ v(xring.xt3.sa)=0.4 v(xring.xt0.sm)=0.6 v(xring.xt1.sm)=0.6 v(xring.xt2.sm)=0.6 v(xring.xt3.sm)=0.6

* the bench's own pins: reference inputs and the pump current's diode
.nodeset v(iref_ring)=0.88 v(iref_main0)=0.88 v(iref_mode0)=0.88 v(icp)=1.0 v(icp_pin)=1.0

.control
tran {{step}} {{stop}} 0 {{maxstep}}
wrdata {{data}} {{vectors}}
.endc
.end
