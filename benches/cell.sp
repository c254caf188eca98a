* solidquad ring stage, opened, small-signal testbench
.include {{header}}
.include {{netlist}}
{{parts}}

vbench vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias cell, dac and load replica of the ring
{{bias}}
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

* Every input that no stage drives here is held at its own stage's balanced output by a 1 H choke
* and grounded for ac by 1 uF, so the operating point is the ring's and the loop stays open.
.subckt quiet inp inn fromp fromn
Lp fromn inp 1
Ln fromp inn 1
Cp inp 0 1u
Cn inn 0 1u
.ends quiet

* drivers: the stage before (main) and the stage two before (auxiliary)
* The signal is a current into the driver's outputs, as its own pair would give. Driving the
* driver's inputs instead moves the shared bias nets far more than its outputs in common mode.
Xdrvm dmp dmn dxp dxn inp inn imdm iadm vload vcc 0 ring_stage
XTdm imdm iadm vmid vmid vbn footdm 0 ring_tail
XGdm footdm vdd 0 ring_tail_switch
XQdm dmp dmn inp inn quiet
XQdx dxp dxn inp inn quiet
Xdrva dap dan dyp dyn auxp auxn imda iada vload vcc 0 ring_stage
XTda imda iada vmid vmid vbn footda 0 ring_tail
XGda footda vdd 0 ring_tail_switch
XQda dap dan auxp auxn quiet
XQdy dyp dyn auxp auxn quiet
ismp 0 inp dc 0 ac 0
ismn 0 inn dc 0 ac 0
isap 0 auxp dc 0 ac 0
isan 0 auxn dc 0 ac 0

* the drivers' other loads: the auxiliary pair two on, a main pair, taps, kick devices and node followers
Xlm lmp lmn inp inn lmop lmon imlm ialm vload vcc 0 ring_stage
XTlm imlm ialm vmid vmid vbn footlm 0 ring_tail
XGlm footlm vdd 0 ring_tail_switch
XQlm lmp lmn lmop lmon quiet
Xla auxp auxn lap lan laop laon imla iala vload vcc 0 ring_stage
XTla imla iala vmid vmid vbn footla 0 ring_tail
XGla footla vdd 0 ring_tail_switch
XQla lap lan laop laon quiet
XPdm inp inn tdmp tdmn vload vbn vmid vcc 0 ring_tap
XPda auxp auxn tdap tdan vload vbn vmid vcc 0 ring_tap
XCtdmp tdmp 0 cparasitic c=10f
XCtdmn tdmn 0 cparasitic c=10f
XCtdap tdap 0 cparasitic c=10f
XCtdan tdan 0 cparasitic c=10f
XKinp inp 0 0 0 sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XKinn inn 0 0 0 sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XKauxp auxp 0 0 0 sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XKauxn auxn 0 0 0 sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XFinp inp finp vbn vmid vcc 0 ring_follower
XFinn inn finn vbn vmid vcc 0 ring_follower
XFauxp auxp fauxp vbn vmid vcc 0 ring_follower
XFauxn auxn fauxn vbn vmid vcc 0 ring_follower
XCfinp finp 0 cparasitic c=5f
XCfinn finn 0 cparasitic c=5f
XCfauxp fauxp 0 cparasitic c=5f
XCfauxn fauxn 0 cparasitic c=5f

* stage under test, in the place of stage 1
Xdut inp inn auxp auxn outp outn imain iaux vload vcc 0 ring_stage
XT imain iaux vmid vmid vbn foot 0 ring_tail
XG foot vdd 0 ring_tail_switch

* its loads: the next stage's main pair, the auxiliary pair two on, the tap into the main divider, kick devices
* and node followers
Xnext outp outn nqp nqn nop non imnx ianx vload vcc 0 ring_stage
XTnx imnx ianx vmid vmid vbn footnx 0 ring_tail
XGnx footnx vdd 0 ring_tail_switch
XQnx nqp nqn nop non quiet
Xafter aqp aqn outp outn aop aon imaf iaaf vload vcc 0 ring_stage
XTaf imaf iaaf vmid vmid vbn footaf 0 ring_tail
XGaf footaf vdd 0 ring_tail_switch
XQaf aqp aqn aop aon quiet
XPdut outp outn ph1p ph1n vload vbn vmid vcc 0 ring_tap
XCph1p ph1p 0 cparasitic c=10f
XCph1n ph1n 0 cparasitic c=10f
Xhalf ph1p ph1n d2p d2n iref_main0 vcc 0 cml_div2
XCd2p d2p 0 cparasitic c=8f
XCd2n d2n 0 cparasitic c=8f
XKoutp outp 0 0 0 sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XKoutn outn 0 0 0 sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XFoutp outp foutp vbn vmid vcc 0 ring_follower
XFoutn outn foutn vbn vmid vcc 0 ring_follower
XCfoutp foutp 0 cparasitic c=5f
XCfoutn foutn 0 cparasitic c=5f

{{nodeset}}

{{options}}

.control
{{control}}
.endc
.end
