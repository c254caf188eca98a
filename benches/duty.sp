* solidquad duty testbench
.include {{header}}
.include {{netlist}}
.include {{kitcells}}

* supplies, the buffer on its own pair for its currents
Vcc vcc 0 {vcc}
Vccb vccb 0 {vcc}
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* ring tap stand-in at the swing of a ring node
.subckt tapdriver inp inn outp outn vcc
XQa outn inp tail 0 npn13G2 Nx=2
XQb outp inn tail 0 npn13G2 Nx=2
Ra vcc outp 300
Rb vcc outn 300
Itail tail 0 1m
Ca outp 0 30f
Cb outn 0 30f
.ends tapdriver

Vtp stp 0 pulse({vcc-0.95} {vcc-0.55} 0 30p 30p 170p 400p)
Vtn stn 0 pulse({vcc-0.55} {vcc-0.95} 0 30p 30p 170p 400p)
Rtp stp dtp 50
Rtn stn dtn 50
XD dtp dtn php phn vcc tapdriver

* logic clock and controls
Vclk sclk 0 pulse(0 {vdd} 2n 50p 50p 6.35n 12.8n)
XKclk clk sclk vdd 0 sg13g2_inv_1
Vlo zero 0 0
Rlo zero lo 1k
Rhi vdd hi 1k
Vup sup 0 pwl({{shift_up}})
Vdn sdn 0 pwl({{shift_dn}})
Rup sup shift_up 1k
Rdn sdn shift_dn 1k

* bias cell
Vccbias vccbias 0 {vcc}
{{bias}}

* buffer at mid-code
XB php phn outp outn hi lo lo lo lo lo clk dc shift_up shift_dn ibias vccb vddb 0 out_buffer

* comparator decision into a logic input
XKdc dcb dc vdd 0 sg13g2_inv_1

* lane loads
.subckt lanes a vdd
X1 y1 a vdd 0 sg13g2_inv_4
X2 y2 a vdd 0 sg13g2_inv_4
X3 y3 a vdd 0 sg13g2_inv_4
X4 y4 a vdd 0 sg13g2_inv_4
XCw a 0 cparasitic c=50f
.ends lanes
XLp outp vdd lanes
XLn outn vdd lanes

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6
.control
tran {{step}} {{stop}} 0 {{step}}
wrdata {{wrdata}} v(outp) v(outn) v(clk) v(dc) v(shift_up) v(shift_dn) v(xb.thresh) v(xb.target) v(xb.avgp) v(xb.avgn) i(vccb) i(vddb)
.endc
.end
