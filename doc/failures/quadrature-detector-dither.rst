Quadrature detector decisions alternate near the threshold
==========================================================

A scratch run of the quadrature testbench deck at tt (schematic, no mismatch, build/quad/e1/e1.sp) raised the search's start at 10 ns instead of after 150 ns and stopped at 185 ns, after the first two trials. It shows the whole path working: the start was taken at the clk edge of 14.18 ns, code 16 was held for six cycles, the decision at 90.98 ns came from the comparator's output of 65.38 ns through the two-stage synchroniser, and the codes went 16, 8, 12 as the decisions asked.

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

The errors are rising-edge spacings against 90 degrees over 10 ns windows. With Q 1.4 degrees early the comparator should decide low at every edge, but its decision alternates from one clk cycle to the next. The search takes one decision a trial, so near the threshold its branch depends on the parity of the cycle that is sampled. Here it took the right branch (8 to 12), but with an error of this size the other parity would have sent it to code 0 to 7.

The likely cause is kickback. The comparator's input pair discharges its drains at every evaluation, and the side that wins pulls charge from its own averaging node (fx or fy, 0.25 pF behind 37.5 kohm). That charge decays with the averaging pole of about 9.4 ns, so about a quarter of it is left at the next clk edge, and it acts against the last decision. The detector's nodes fx and fy were not saved in this run, so this is not yet confirmed.

The same run gives the delay trim at tt as about 0.2 degree a code (code 16 to 8 moved the spacing by 1.6 degrees), against the plan's 0.5 degree a step and plus or minus 8 degrees of range.

Status
------

Open. The quad_detector is not changed here. Larger averaging capacitors, a preamplifier or a cascode ahead of the latch would keep the kickback off fx and fy, and a decision taken over several comparator clocks would ride through the alternation at the cost of a longer search.
