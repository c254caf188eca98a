Quadrature detector decisions alternate near the threshold
==========================================================

The quad_detector multiplies the delivered I and Q in an HBT Gilbert XOR, averages the XOR outputs (outx, outy) through two RC poles onto fx and fy, and decides on their difference in a comparator clocked by clk. A continuous NMOS preamplifier sits between fx, fy and the latch, so the latch draws no charge from the averaging nodes.

What was seen
-------------

A scratch run of the quadrature testbench deck at tt (schematic, no mismatch, build/quad/e1/e1.sp) raised the search's start at 10 ns instead of after 150 ns and stopped at 185 ns, after the first two trials. It showed the whole path working: the start was taken at the clk edge of 14.18 ns, code 16 was held for six cycles, the decision at 90.98 ns came from the comparator's output of 65.38 ns through the two-stage synchroniser, and the codes went 16, 8, 12 as the decisions asked.

.. list-table::
   :header-rows: 1

   * - time
     - qtrim
     - I to Q error
     - IB to QB error
     - qd_out at the clk edges
   * - 52 to 92 ns
     - 16
     - +0.14 to -0.01 degree
     - +0.09 to +0.06 degree
     - high at every edge
   * - 92 to 162 ns
     - 8
     - -1.53 to -1.39 degrees
     - -1.62 to -1.47 degrees
     - low, high, low, high, low

The errors are rising-edge spacings against 90 degrees over 10 ns windows. With Q 1.4 degrees early the comparator should have decided low at every edge, but its decision alternated from one clk cycle to the next. The search takes one decision a trial, so near the threshold its branch depended on the parity of the cycle that was sampled.

The same run gives the delay trim at tt as about 0.2 degree a code (code 16 to 8 moved the spacing by 1.6 degrees), against the plan's 0.5 degree a step and plus or minus 8 degrees of range.

Cause
-----

The comparator's input pair sat directly on fx and fy, which were 0.25 pF behind 37.5 kohm, a single pole of about 9.4 ns. At every evaluation the winning side pulled charge from its own averaging node, and about a quarter of it was still there at the next clk edge, acting against the last decision. The SR latch of NAND gates also loaded the latch nodes ca and cb by its stored state, which biases a decision toward the previous one.

Fix
---

The average has two poles. A divider of 78 k over 39 k with 51 fF at ax shifts the XOR output to about 0.75 V and forms the first pole, and 39 k with 16 fF plus the preamplifier's gate at fx forms the second. The preamplifier is an NMOS pair (2/0.5 um) with 20 k loads and a resistor tail of about 37 uA, and its outputs nx and ny drive the latch's input pair. The latch nodes drive two equal inverters, and a NOR latch holds the decision, so both latch nodes see the same load whatever was stored. The base bias resistors of the XOR went from 100 k to 20 k. An 80 ns run of the first version with both values (build/quad2/basetest, reltol 1e-2) settled identically, so this change is not part of the fix.

The detector testbench (bench quadrature_detector in benches/long.toml, deck benches/quadrature_detector.sp) runs the detector alone on the real bias cell. Four 50 ohm sources with 30 ps edges drive copies of the last three inverters of the out_buffer chain, which carry the lane loads, and clk comes from a 78.125 MHz source through 50 ohm and two kit inverters. Q's phase error steps just after a clk edge, where a trim code changes, and each error is held for three clk cycles: 8, -0.5, 0.5, -8, 0.5, -0.5, 1, -1 and 0 degrees, positive when Q lags. Both swap states run. A decision is read 1.5 ns after each clk edge and compared with the sign of the settled fx minus fy. Settling is taken on fx minus fy averaged over two ring periods, within 0.1 degree of its settled value.

Results
-------

The figures below come from ``signoff sim benches/long.toml quadrature_detector --corner tt -j 1 --out build/quad2/det4`` (schematic, no mismatch, 34 CPU-minutes in two ngspice processes). The settling figure averages out the ripple before it is judged, and the kickback figures leave out the edges just before an error step. The run build/quad2/det3 of the same circuit with a rawer post-processing gave the same decisions and thresholds.

.. list-table::
   :header-rows: 1

   * - figure
     - swap low
     - swap high
   * - errors with a decision that changed between edges
     - 0 of 8
     - 0 of 8
   * - decisions against the sign of the average
     - 0
     - 0
   * - slope of fx minus fy
     - 1.856 mV a degree
     - -1.855 mV a degree
   * - threshold (error at which the average crosses zero)
     - -0.739 degree
     - +0.765 degree
   * - settling after an 8.5 degree step, within 0.1 degree
     - 13.4 ns
     - 13.5 ns
   * - left at the first decision after that step (12.3 ns)
     - 0.147 degree
     - 0.148 degree
   * - ripple on fx minus fy, half peak to peak
     - 133 uV
     - 133 uV
   * - kickback, 0.2 to 1.2 ns after an edge
     - 27 uV
     - 41 uV
   * - change of the average from one edge to the next, settled
     - 9 uV
     - 14 uV

.. list-table:: Decisions at each clk edge with swap low
   :header-rows: 1

   * - error
     - fx minus fy
     - decisions
   * - -8 degrees
     - -13.35 mV
     - 0 0 0
   * - -1 degree
     - -0.45 mV
     - 0 0 0
   * - -0.5 degree
     - +0.44 and +0.37 mV
     - 1 1 1, 1 1 1
   * - 0
     - +1.36 mV
     - 1 1
   * - +0.5 degree
     - +2.35 mV
     - 1 1 1, 1 1 1
   * - +1 degree
     - +3.17 mV
     - 1 1 1

Errors of 0.24 and 0.26 degree either side of the detector's own threshold (at -0.5 and -1 degree) give the same decision at every edge, including the first edge after a step from 8 degrees the other way. The threshold moves by 1.5 degrees between the swap states and their mean is +0.013 degree, so the swap cancels the detector's systematic port skew as intended. Ripple and kickback stay below 0.08 degree, and what kickback leaves at the next edge is below 0.01 degree. The tail of the step response is slower than the two RC poles alone (about 2.8 ns on ax as well as fx), so 1.7% of a step is left at the first decision. In the search the largest step comes when the swap state changes. Up to 0.15 degree can then be left, which can turn the first decision of the second search only when code 16 lies within 0.15 degree of the threshold, and that costs about one code.

The first version of this fix had 97 k at fx (build/quad2/det2). Its decisions were also constant at every error, but its step response had a tail of about 4.2 ns and left 0.64 degree at the first decision after the 8.5 degree step, because the preamplifier's gate loads fx more than the pole was sized for.

With the detector settled at the first clk edge after a code change, a trial of pll_ctrl_trim is four cycles (DECISION_CYCLES of three). The logic testbench's model decides one clk cycle after a change of qtrim or qd_swap, and it printed failures = 0 (``signoff sim signoff/solidquad.toml logic --corner tt -j 1 --out build/quad2/logic``), with unknown_outputs = 0 from the reset test (build/quad2/reset). The same trial against a model that decides two cycles late fails normal_start_tt, normal_start_ss_hot and detector_offset (build/quad2/logic_latency2), so the model does catch a trial that is one cycle short.

Status
------

Fixed at tt on the schematic. The detector testbench has not been run at ss_hot, ff_cold or with mismatch, and the quadrature testbench has not yet run the new detector end to end.
