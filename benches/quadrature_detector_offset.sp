solidquad quad_detector offset, comparator trip point and averaged xor level in one sample
.include {{header}}
.include {{netlist}}
.include {{kitcells}}

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* bias cell
{{bias}}

* clock sources through 50 ohm, with the wire of each delivered output, held still until the quadrature
* part starts
Vi si 0 PWL({{i_wave}})
Vib sib 0 PWL({{ib_wave}})
Vq sq 0 PWL({{q_wave}})
Vqb sqb 0 PWL({{qb_wave}})
Rsi si i_p 50
Rsib sib i_n 50
Rsq sq q_p 50
Rsqb sqb q_n 50
XCw_ip i_p 0 cparasitic c=50f
XCw_in i_n 0 cparasitic c=50f
XCw_qp q_p 0 cparasitic c=50f
XCw_qn q_n 0 cparasitic c=50f

* one logic clock cycle through 50 ohm and two kit inverters, for the bisection
Vclk sclk 0 PWL({{clk_wave}})
Rclk sclk clkin 50
Xclk1 clkb clkin vdd 0 sg13g2_inv_2
Xclk2 clk clkb vdd 0 sg13g2_inv_4
XCw_clk clk 0 cparasitic c=30f

* the detector's two halves, a source between them that moves the comparator's input
Vswap swap_source 0 PWL({{swap_wave}})
Rswap swap_source qd_swap 1k
Xaverage i_p i_n q_p q_n qd_swap fx fy ibias vcc vdd 0 quad_detector_average
Voffset fxd fx 0
Xdecide fxd fy clk qd_out ibias vcc vdd 0 quad_detector_decide
Xload qd_load qd_out vdd 0 sg13g2_inv_1

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.control
* Bisection on the comparator's input with the xor held still: one clk edge a run,
* each run from the operating point, so no decision remembers the last one. The
* still xor is balanced, and its mismatch alone moves it by tens of mV, so the
* search is centred on a zero input.
op
let centre = v(fy) - v(fxd)
set centre = "$&centre"
setplot const
let low = $centre - {{span}}
let high = $centre + {{span}}
let step = 0
while step < {{steps}}
  let middle = (low + high) / 2
  alter voffset dc = $&middle
  tran {{step}} {{bisect_stop}} 0 {{bisect_step}}
  meas tran decision find v(qd_out) at={{decide_at}}
  meas tran before find v(fxd) at={{sample_at}}
  meas tran other find v(fy) at={{sample_at}}
  let input = before - other
  echo "bisect $&middle $&input $&decision"
  if decision > {{half}}
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* averaged xor level with the source at zero
alter voffset dc = 0
save v(fxd) v(fy) v(qd_out) v(clk) v(qd_swap) i(vcc) i(vdd)
tran {{step}} {{stop}} 0 {{step}}
wrdata {{waves}} v(fxd) v(fy) v(qd_out) v(clk) v(qd_swap)
.endc
.end
