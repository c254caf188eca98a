* solidquad divider testbench
.include {{header}}
.include {{netlist}}
.include $ROOT/cells/divider_main.sp
.include $ROOT/cells/divider_mode.sp
.include {{kitcells}}

* supplies, one vcc source for each chain
vmain vcc_main 0 {vcc}
vmode vcc_mode 0 {vcc}
vbench vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias currents, scaled for the corner like the bias block's Vbe/R currents
imain0 vcc_main iref_main0 {{iref0}}
imain1 vcc_main iref_main1 {{iref1}}
imain2 vcc_main iref_main2 {{iref2}}
imode0 vcc_mode iref_mode0 {{iref0}}
imode1 vcc_mode iref_mode1 {{iref1}}
imode2 vcc_mode iref_mode2 {{iref2}}

* tap drivers
* Each tap comes from its own CML pair, so that the bench can drive a tap pair differentially or in
* common mode. Loads and tail give the ring's 0.3 V swing below vcc. The gates sit 0.5 V below vcc
* to keep the off device under 1.6 V Vce.
vbase vbase 0 {vcc-0.5}
vph1p gph1p 0 pulse({{low}} {{high}} 0 {{edge}} {{edge}} {{width}} {{period}})
vph1n gph1n 0 pulse({{high}} {{low}} 0 {{edge}} {{edge}} {{width}} {{period}})
vph3p gph3p 0 pulse({{low}} {{high}} 0 {{edge}} {{edge}} {{width}} {{period}})
vph3n gph3n 0 pulse({{high}} {{low}} 0 {{edge}} {{edge}} {{width}} {{period}})
.subckt tapdriver gate tap vbase vcc gnd
rsource gate base 50
XQtap tap base tail gnd npn13G2 Nx=2
XQother other vbase tail gnd npn13G2 Nx=2
rtap vcc tap 375
rother vcc other 375
itail tail gnd 0.8m
.ends tapdriver
Xdph1p gph1p ph1p vbase vcc 0 tapdriver
Xdph1n gph1n ph1n vbase vcc 0 tapdriver
Xdph3p gph3p ph3p vbase vcc 0 tapdriver
Xdph3n gph3n ph3n vbase vcc 0 tapdriver

* replica mid-level, half the tail through the same load
rmid vcc phmid 375
imid phmid 0 0.4m
cmid phmid 0 0.5p

* chains and their loads
Xmain ph1p ph1n fb iref_main0 iref_main1 iref_main2 vcc_main vdd 0 divider_main
Xmode ph3p ph3n phmid mode vdd iref_mode0 iref_mode1 iref_mode2 vcc_mode vdd 0 divider_mode
Xloadfb fbload fb vdd 0 sg13g2_inv_1
Xloadmode modeload mode vdd 0 sg13g2_inv_1
XCfb fb 0 cparasitic c=10f
XCmode mode 0 cparasitic c=10f

* A first Newton pass from zero lands on NaN in this deck and can leave the operating point
* unsolved, so the operating point starts with gmin stepping.
.options method=trap noopiter

.control
{{control}}
.endc
.end
