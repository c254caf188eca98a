Quadrature testbench over its time limit
========================================

The quadrature testbench (benches/quadrature.py, deck benches/quadrature.sp) runs one transient a sample. The ring is held open-loop at the point where the whole transistor deck runs at 2.5 GHz (band 20 at vctrl 1.6828 V at tt, band 47 at 1.6270 V at ss_hot and band 5 at 1.5717 V at ff_cold, from the probe runs of the loop testbench in build/trio_tt, trio_ss_hot and trio2_ff_cold, schematic). It runs on the real bias cell and drives both divider chains, with the mode divider off. Both out_buffers carry their lane loads, the quad_detector sits on the delivered outputs, and the logic clock comes from a 156.25 MHz source through 50 ohm, the reference buffer and refdiv. The trim search is pll_ctrl_trim with the detector's input synchroniser, compiled by Icarus and run through d_cosim. Kit buffers drive qtrim and qd_swap in place of the output flip-flops of pll_ctrl.

The deck starts from node voltages merged from the operating points of the bias cell and of the ring, divider and output groups of the loop testbench. The duty correctors get 150 ns, the search then starts at the next clk edge, and the mean code is applied one clk cycle after the last decision, as the sequencer does. error_deg is the worse of the I to Q and IB to QB rising-edge spacings against 90 degrees over the last 4 ns.

What was seen
-------------

The search as built takes six clk cycles a trial (DECISION_CYCLES of five and the deciding edge) and ten trials, 60 cycles or 768 ns. With the duty settling time and the measuring window a sample needs 0.93 us of simulated time. The deck costs about 13 CPU-seconds a nanosecond at tt, so one sample needs about 3.4 CPU-hours, against the 15 CPU-minutes of the budget and the 30 minutes that a testbench run may take.

The runs below are scratch runs of the tt deck (schematic, no mismatch) from the same merged start, each stopped at 14 ns. The CPU time includes about 80 s for the operating point.

.. list-table::
   :header-rows: 1

   * - attempt
     - deck
     - CPU time
     - points
     - ring
     - run
   * - 1
     - as described, 8 ps longest step
     - 268 s
     - 5479
     - 2.5036 GHz
     - build/quad/rate/r8.sp
   * - 2
     - 16 ps longest step
     - 269 s
     -
     -
     - build/quad/rate/r16.sp
   * - 3
     - each divider chain cut after its second latch, both latches kept as the taps' loads
     - 252 s
     - 5372
     - 2.5006 GHz
     - build/quad/rate/latches.sp
   * - 4
     - no divider at all (not a valid load, for comparison only)
     - 154 s
     - 5085
     - 2.4818 GHz
     - build/quad/rate/nodiv.sp

The ring frequencies are taken from i_p between 6 and 10 ns. The same 14 ns deck of attempt 1 at the other corners gives the figures below, so the start converges and the given points hold the ring within 0.6% of 2.5 GHz everywhere.

.. list-table::
   :header-rows: 1

   * - corner
     - CPU time
     - points
     - ring
     - duty of I from 6 to 10 ns
     - run
   * - tt
     - 268 s
     - 5479
     - 2.5036 GHz
     - 46.3%
     - build/quad/rate/r8.sp
   * - ss_hot
     - 270 s
     - 3951
     - 2.5152 GHz
     - 32.9%
     - build/quad/rate_ss/ss.sp
   * - ff_cold
     - 356 s
     - 6732
     - 2.5044 GHz
     - 49.1%
     - build/quad/rate_ff/ff.sp

The run itself through signoff (``signoff sim signoff/solidquad.toml quadrature --corner tt --samples 0 -j 1 --out build/quad/q1``) was stopped after 5 minutes, once the rate was known. signoff takes no single mismatch sample (``--samples`` must be 0 or at least 2), so it ran without mismatch.

The simulator takes about 2.6 ps a step on average whatever the longest step allows, because the CMOS edges of the out_buffers, the lane loads and the dividers set it, and each step costs about 34 ms. The estimate of 30 ms for each 8 ps step had the right cost a step but three times too few steps. The ten-cycle runs of the loop testbench (74 ns in about 13 minutes of wall time) run at a similar rate. Cutting the dividers after their second latch saves 6%. A deck without dividers runs 43% faster, but the ring then runs 0.8% faster, so both divider chains stay as the taps' loads.

The 150 ns given to the duty correctors hold at tt and ss_hot. From the merged start the duty of I over 10 ns windows went from 44.0% to 49.2% at 82 ns and 49.9% at 172 ns at tt (build/quad/e1/e1.sp), and at ss_hot from 32.5% through 52.1% at 52 ns to 50.3% at 82 ns (build/quad/rate_ss/ss100.sp, 100 ns, 1436 CPU-seconds). Q followed I within 0.15% in both runs.

Cause
-----

The budget of the architecture (design review P4) gave a whole sample about 0.5 us and 15 CPU-minutes, about 1.8 CPU-seconds a nanosecond. Both numbers are off. The search alone is 768 ns, ten trials of six clk cycles at 12.8 ns, in which pll_ctrl allows for the detector's average, the comparator's clock, the two-stage synchroniser and a spare cycle. The quad_detector as built averages through one pole of about 9.4 ns (150 k over 50 k with 0.25 pF) rather than the plan's two poles of about 2 ns, and its comparator decides three cycles after a code change, when that pole has settled to within 2%, so fewer cycles a trial would not hold for it. A nanosecond of the deck costs about seven times the estimate.

Status
------

Open. The row quadrature has no figure yet. A sample cannot finish within the 30 minutes of a testbench run, so every sample of the row ends in a time-out, which counts as a failure. The run cannot be shortened enough inside the testbench without weakening what it checks: the longest step does not set the rate, the dividers are the taps' real loads, and the search is the product's own RTL at its own clock. What is left inside the testbench is the 150 ns given to the duty correctors, about 16% of the run.
