* outputs bench: two out_buffers on I and Q with lane loads and a quad_detector
.include {{header}}
.include {{netlist}}
.include {{kitcells}}

* supplies, one source a block for its currents
Vcc vcc 0 {vcc}
Vccbi vccbi 0 {vcc}
Vccbq vccbq 0 {vcc}
Vccd vccd 0 {vcc}
Vdd vdd 0 {vdd}
Vddbi vddbi 0 {vdd}
Vddbq vddbq 0 {vdd}
Vddd vddd 0 {vdd}

* ring tap stand-ins
.subckt tapdriver inp inn outp outn vcc
XQa outn inp tail 0 npn13G2 Nx=2
XQb outp inn tail 0 npn13G2 Nx=2
Ra vcc outp 300
Rb vcc outn 300
Itail tail 0 1m
Ca outp 0 30f
Cb outn 0 30f
.ends tapdriver

Vip sip 0 pulse({vcc-0.95} {vcc-0.55} 0 30p 30p 170p 400p)
Vin sin 0 pulse({vcc-0.55} {vcc-0.95} 0 30p 30p 170p 400p)
Vqp sqp 0 pulse({vcc-0.95} {vcc-0.55} {{qdelay}} 30p 30p 170p 400p)
Vqn sqn 0 pulse({vcc-0.55} {vcc-0.95} {{qdelay}} 30p 30p 170p 400p)
Rip sip dip 50
Rin sin din 50
Rqp sqp dqp 50
Rqn sqn dqn 50
XDi dip din ph0p ph0n vcc tapdriver
XDq dqp dqn ph2p ph2n vcc tapdriver

* logic clock and static controls
Vclk sclk 0 pulse(0 {vdd} 2n 50p 50p 6.35n 12.8n)
XKclk clk sclk vdd 0 sg13g2_inv_1
Vtie1 one 0 {vdd}
Vtie0 zero 0 0
Rhi one hi 1k
Rlo zero lo 1k
Vtq5 stq5 0 pwl({{trimq5}})
Vtq4 stq4 0 pwl({{trimq4}})
Vtq3 stq3 0 pwl({{trimq3}})
Vtq2 stq2 0 pwl({{trimq2}})
Vtq1 stq1 0 pwl({{trimq1}})
Vtq0 stq0 0 pwl({{trimq0}})
Rtq5 stq5 tq5 1k
Rtq4 stq4 tq4 1k
Rtq3 stq3 tq3 1k
Rtq2 stq2 tq2 1k
Rtq1 stq1 tq1 1k
Rtq0 stq0 tq0 1k
Vswap sswap 0 pwl({{swap}})
Rswap sswap swap 1k

* bias block, unused outputs left open
Vccbias vccbias 0 {vcc}
XBIAS iring imain0 imain1 imain2 imode0 imode1 imode2 ibi ibq ibd vmid vswing vccbias 0 bias

* blocks
XBI ph0p ph0n ip in hi lo lo lo lo lo clk dci lo lo ibi vccbi vddbi 0 out_buffer
XBQ ph2p ph2n qp qn tq5 tq4 tq3 tq2 tq1 tq0 clk dcq lo lo ibq vccbq vddbq 0 out_buffer
XQD ip in qp qn swap clk qd ibd vccd vddd 0 quad_detector

* logic inputs on the comparator outputs
XKqd qdb qd vdd 0 sg13g2_inv_1
XKdci dcib dci vdd 0 sg13g2_inv_1
XKdcq dcqb dcq vdd 0 sg13g2_inv_1

* lane loads
.subckt lanes a vdd
X1 y1 a vdd 0 sg13g2_inv_4
X2 y2 a vdd 0 sg13g2_inv_4
X3 y3 a vdd 0 sg13g2_inv_4
X4 y4 a vdd 0 sg13g2_inv_4
XCw a 0 cparasitic c=50f
.ends lanes
XLip ip vdd lanes
XLin in vdd lanes
XLqp qp vdd lanes
XLqn qn vdd lanes

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6
.control
tran {{step}} {{stop}} {{start}} {{step}}
wrdata {{wrdata}} v(ip) v(in) v(qp) v(qn) v(clk) v(qd) v(dci) v(dcq) v(swap) i(vccbi) i(vccbq) i(vccd) i(vddbi) i(vddbq) i(vddd)
.endc
.end
