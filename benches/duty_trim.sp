* duty trim deck: I and Q out_buffers with lane loads, the Q trim stepped
.include {{header}}
.include {{netlist}}
.include {{kitcells}}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* ring tap stand-ins a quarter period apart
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
Vqp sqp 0 pulse({vcc-0.95} {vcc-0.55} 100p 30p 30p 170p 400p)
Vqn sqn 0 pulse({vcc-0.55} {vcc-0.95} 100p 30p 30p 170p 400p)
Rip sip dip 50
Rin sin din 50
Rqp sqp dqp 50
Rqn sqn dqn 50
XDi dip din ph0p ph0n vcc tapdriver
XDq dqp dqn ph2p ph2n vcc tapdriver

* logic clock and controls
Vclk sclk 0 pulse(0 {vdd} 2n 50p 50p 6.35n 12.8n)
XKclk clk sclk vdd 0 sg13g2_inv_1
Vlo zero 0 0
Rlo zero lo 1k
Rhi vdd hi 1k
Vtq5 stq5 0 pwl({{trim5}})
Vtq4 stq4 0 pwl({{trim4}})
Vtq3 stq3 0 pwl({{trim3}})
Vtq2 stq2 0 pwl({{trim2}})
Vtq1 stq1 0 pwl({{trim1}})
Vtq0 stq0 0 pwl({{trim0}})
Rtq5 stq5 tq5 1k
Rtq4 stq4 tq4 1k
Rtq3 stq3 tq3 1k
Rtq2 stq2 tq2 1k
Rtq1 stq1 tq1 1k
Rtq0 stq0 tq0 1k

Vccbias vccbias 0 {vcc}
{{bias}}

* the I buffer at mid-code as in the top cell
XBI ph0p ph0n ip in hi lo lo lo lo lo clk dci lo lo ibi vcc vdd 0 out_buffer
XBQ ph2p ph2n qp qn tq5 tq4 tq3 tq2 tq1 tq0 clk dcq lo lo ibq vcc vdd 0 out_buffer
XKdci dcib dci vdd 0 sg13g2_inv_1
XKdcq dcqb dcq vdd 0 sg13g2_inv_1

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
tran {{step}} {{stop}} 0 {{step}}
wrdata {{wrdata}} v(ip) v(in) v(qp) v(qn)
.endc
.end
