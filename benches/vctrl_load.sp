* solidquad load of the running ring on vctrl at the lock point
.include {{header}}
.include {{netlist}}
.include {{kitcells}}

* supplies, the ring on its own source
vring vcc_ring 0 {vcc}
vbench vcc 0 {vcc}
vdd vdd 0 {vdd}

* controls, the ring running (ring_en high) in the lock band
vb5 band5 0 {{band5}}
vb4 band4 0 {{band4}}
vb3 band3 0 {{band3}}
vb2 band2 0 {{band2}}
vb1 band1 0 {{band1}}
vb0 band0 0 {{band0}}
ven enable 0 {vdd}
ren enable ring_en 50

* bias
{{bias}}

* vctrl held at the lock point with a 1 V ac drive, so that the source's current is the ring's admittance
vring_ctl vctrl 0 dc {{vctrl}} ac 1

Xring vctrl vmid vswing iref_ring band5 band4 band3 band2 band1 band0 ring_en icp
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid mode_in vcc_ring vdd 0 ring

* main divider on ph1
XCw_ph1p ph1p 0 cparasitic c=10f
XCw_ph1n ph1n 0 cparasitic c=10f
Xmain ph1p ph1n d2p d2n iref_main0 vcc 0 cml_div2
XCd2p d2p 0 cparasitic c=20f ; next latch and wire
XCd2n d2n 0 cparasitic c=20f

* mode divider on mode_in against phmid, ph3 loaded as ph1
.include $ROOT/cells/divider_mode.sp
XCw_ph3p ph3p 0 cparasitic c=10f
XCw_ph3n ph3n 0 cparasitic c=10f
XQdummy ph3p ph3n vcc 0 cml_div2_dummy
Xmode mode_in phmid m2p m2n iref_mode0 vcc 0 cml_div2_direct
XCm2p m2p 0 cparasitic c=20f
XCm2n m2n 0 cparasitic c=20f

* the ring's band-current copy ends in the pump's reference diode, as in cp
vicp icp icp_pin 0
XNicp icp_pin icp_pin 0 0 sg13_hv_nmos w=6u l=2u m=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* A 1 pS shunt on every node, as in the ring bench, and the ring started from its group's operating point
.options method=trap rshunt={{rshunt}}
{{start}}

.control
ac dec 10 100k 100meg
let f = real(frequency)
let c_ring = -imag(i(vring_ctl)) / (2 * pi * f)
wrdata vctrl_load.txt c_ring
.endc
.end
