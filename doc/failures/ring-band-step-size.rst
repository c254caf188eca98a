Band step above 2.6% at ss_hot
==============================

The 6-bit DAC sets the band current as I_unit (B + band), so the largest step is 1/(B + 1) of the current, between bands 0 and 1.
With the stages switching further the frequency follows the tail current with an exponent near 1, and at ss_hot slightly above it in the lowest bands, so the frequency step is at least the current step.

Attempts
--------

==========  ==================================  ==================  ============================
Base B      run (ring testbench, schematic)     band_step_pct       note
==========  ==================================  ==================  ============================
30          build/osc/run_tt1, tt               2.62                first cut's base, 0.36 V swing
31          build/osc/run_tt2, tt               3.12                linearised loads
37          build/osc/final_tt (earlier), tt    2.71                0.36 V swing
36          build/osc/final_tt, tt              2.59                0.29 V swing
36          build/osc/final_ss, ss_hot          3.00                bands 0 to 1 at vctrl 1.8 V
==========  ==================================  ==================  ============================

A larger base narrows the span of the DAC, and the range rows need the whole span: band 63 at 1.8 V at ss_hot must reach 2.835 GHz while band 0 at 1.0 V at ff_cold stays below 2.19 GHz, a ratio of 1.29 between the two corners.
With B = 36 that ratio is 1.33 (2.887 over 2.176 GHz, scratch runs of the design), and B = 40 would bring it to about 1.30, with no room left for the 5% margins (estimate from the DAC ratio, not simulated).
The overlap row holds at every corner because the fine range exceeds the step in every band run.
Holding 2.6% at ss_hot needs a smaller spread of the frequency at a fixed code between ss_hot and ff_cold, now about 1.6 (cap_cmim and rppd corners together give 1.49), or a DAC with finer steps at the bottom of the range.
