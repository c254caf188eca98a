* solidquad divider testbench
.include {{header}}
.include {{netlist}}
{{parts}}
.include $ROOT/cells/divider_main.sp
.include $ROOT/cells/divider_mode.sp
.include {{kitcells}}

* supplies, one vcc source for each chain
vmain vcc_main 0 {vcc}
vmode vcc_mode 0 {vcc}
vbench vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias cell, the ring's dac and load replica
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

* reference currents into the chains, each through a current sense
vsmain0 main_ref0 iref_main0 0
vsmain1 main_ref1 iref_main1 0
vsmain2 main_ref2 iref_main2 0
vsmode0 mode_ref0 iref_mode0 0
vsmode1 mode_ref1 iref_mode1 0
vsmode2 mode_ref2 iref_mode2 0

* ring nodes at their level and swing, through the 0.6 k of a stage load at full current
{{clocks}}
rs1p src1p in1p 620
rs1n src1n in1n 620
rs3p src3p in3p 620
rs3n src3n in3n 620
XCin1p in1p 0 cparasitic c=20f
XCin1n in1n 0 cparasitic c=20f
XCin3p in3p 0 cparasitic c=20f
XCin3n in3n 0 cparasitic c=20f

* the ring's own tap drivers, node followers and mid-level
XP1 in1p in1n ph1p ph1n vload vbn vmid vcc 0 ring_tap
XP3 in3p in3n ph3p ph3n vload vbn vmid vcc 0 ring_tap
XF1p in1p f1p vbn vmid vcc 0 ring_follower
XF1n in1n f1n vbn vmid vcc 0 ring_follower
XF3p in3p mode_in vbn vmid vcc 0 ring_follower
XF3n in3n f3n vbn vmid vcc 0 ring_follower
XM phmid vload vbn vmid vcc 0 ring_midlevel
XCph1p ph1p 0 cparasitic c=10f
XCph1n ph1n 0 cparasitic c=10f
XCph3p ph3p 0 cparasitic c=10f
XCph3n ph3n 0 cparasitic c=10f
XCw1p f1p 0 cparasitic c=5f
XCw1n f1n 0 cparasitic c=5f
XCw3p mode_in 0 cparasitic c=5f
XCw3n f3n 0 cparasitic c=5f

* chains and their loads, ph3 loaded as ph1
Xmain ph1p ph1n fb main_ref0 main_ref1 main_ref2 vcc_main vdd 0 divider_main
Xmode mode_in phmid mode vdd mode_ref0 mode_ref1 mode_ref2 vcc_mode vdd 0 divider_mode
Xdummy_ph3 ph3p ph3n vcc 0 cml_div2_dummy
Xloadfb fbload fb vdd 0 sg13g2_inv_1
Xloadmode modeload mode vdd 0 sg13g2_inv_1
XCfb fb 0 cparasitic c=10f
XCmode mode 0 cparasitic c=10f

{{nodeset}}

.options method=trap
.control
{{control}}
.endc
.end
