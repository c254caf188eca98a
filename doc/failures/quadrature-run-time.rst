Quadrature testbench over its time limit
========================================

The quadrature testbench (benches/quadrature.py, deck benches/quadrature.sp) runs one transient a sample. The ring is held open-loop at the point where the whole transistor deck runs at 2.5 GHz (band 20 at vctrl 1.6828 V at tt, band 47 at 1.6270 V at ss_hot and band 5 at 1.5717 V at ff_cold, from the probe runs of the loop testbench in build/trio_tt, trio_ss_hot and trio2_ff_cold, schematic). It runs on the real bias cell and drives both divider chains, with the mode divider off. Both out_buffers carry their lane loads, the quad_detector sits on the delivered outputs, and the logic clock comes from a 156.25 MHz source through 50 ohm, the reference buffer and refdiv. The trim search is pll_ctrl_trim with the detector's input synchroniser, compiled by Icarus and run through d_cosim. Kit buffers drive qtrim and qd_swap in place of the output flip-flops of pll_ctrl.

The deck starts from node voltages merged from the operating points of the bias cell and of the ring, divider and output groups of the loop testbench. The duty correctors get 150 ns, the search then starts at the next clk edge, and the mean code is applied one clk cycle after the last decision, as the sequencer does. The run stops 1.5 ns after the mean is applied plus a measuring window of 4 ns. error_deg is the worse of the I to Q and IB to QB rising-edge spacings against 90 degrees over that window.

What was seen
-------------

The search as first built took six clk cycles a trial (DECISION_CYCLES of five and the deciding edge) and ten trials, 60 cycles or 768 ns. With the duty settling time and the measuring window a sample needed 0.93 us of simulated time. The deck cost about 13 CPU-seconds a nanosecond at tt, so one sample needed about 3.4 CPU-hours, against the 15 CPU-minutes of the budget and the 30 minutes that a testbench run may take.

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

The simulator takes about 2.6 ps a step on average whatever the longest step allows, because the CMOS edges of the out_buffers, the lane loads and the dividers set it, and each step costs about 34 ms. Cutting the dividers after their second latch saves 6%. A deck without dividers runs 43% faster, but the ring then runs 0.8% faster, so both divider chains stay as the taps' loads.

The 150 ns given to the duty correctors hold at tt and ss_hot. From the merged start the duty of I over 10 ns windows went from 44.0% to 49.2% at 82 ns and 49.9% at 172 ns at tt (build/quad/e1/e1.sp), and at ss_hot from 32.5% through 52.1% at 52 ns to 50.3% at 82 ns (build/quad/rate_ss/ss100.sp, 100 ns, 1436 CPU-seconds). Q followed I within 0.15% in both runs.

Cause
-----

The budget of the architecture (design review P4) gave a whole sample about 0.5 us and 15 CPU-minutes, about 1.8 CPU-seconds a nanosecond. Both numbers were off. The search alone was 768 ns, because the quad_detector averaged through one pole of about 9.4 ns and pll_ctrl_trim waited for it. A nanosecond of the deck costs about seven times the estimate.

Shorter search
--------------

The quad_detector now averages through two RC poles and a preamplifier, and 12.3 ns after an 8.5 degree step its average is within 0.15 degree of its final value (note "Quadrature detector decisions alternate near the threshold"). A trial of pll_ctrl_trim is therefore four clk cycles. The code changes at the first edge, the comparator decides at the second, and the two synchroniser stages pass the decision on to the fourth. DECISION_CYCLES is 3 and the search takes 40 cycles (512 ns). The stop time of a sample at tt falls from 951 ns to 694 ns.

Simulator options
-----------------

Each option set was run on the tt deck of the old search (build/quad2/q0, schematic, no mismatch) stopped at 14 ns. The reference is the project's own setting (reltol 1e-3, chgtol 1e-16). The CPU time is that of the whole ngspice process and includes the operating point (about 95 s). The machine was shared with other runs, and the reference took 358 CPU-seconds against the 268 s of attempt 1 above, so the times compare with each other but not with the first table. The ring frequency is taken from i_p between 6 and 14 ns and the spacings between 6 and 13.5 ns. An option set is kept only if both spacings agree with the reference within 0.05 degree.

.. list-table::
   :header-rows: 1

   * - attempt
     - options changed
     - CPU time
     - points accepted, rejected
     - ring
     - I to Q, IB to QB
     - run
   * - 5
     - none (reference)
     - 358 s
     - 5474, 2674
     - 2.50232 GHz
     - +0.1405, +0.1281 degree
     - build/quad2/rate/r0
   * - 6
     - reltol 3e-3
     - 265 s
     - 3586, 1633
     - 2.50157 GHz
     - +0.1146, +0.1282 degree
     - build/quad2/rate/r1
   * - 7
     - trtol 20
     - 416 s
     - 5474, 2674
     - 2.50232 GHz
     - +0.1405, +0.1281 degree
     - build/quad2/rate/r2
   * - 8
     - reltol 1e-2
     - 215 s
     - 2111, 483
     - 2.50072 GHz
     - +0.1557, +0.0874 degree
     - build/quad2/rate/r3
   * - 9
     - reltol 1e-2, chgtol 1e-14, klu
     - none
     -
     -
     -
     - build/quad2/rate/r4
   * - 10
     - reltol 1e-2, chgtol 1e-14
     - 162 s
     - 1806, 0
     - 2.49971 GHz
     - +0.2029, +0.1146 degree
     - build/quad2/rate/r5
   * - 11
     - reltol 3e-3, chgtol 1e-14
     - 166 s
     - 1806, 0
     - 2.49972 GHz
     - +0.2098, +0.0994 degree
     - build/quad2/rate/r6
   * - 12
     - reltol 1e-2, chgtol 1e-15
     - 165 s
     - 1833, 84
     - 2.50017 GHz
     - +0.1226, +0.0235 degree
     - build/quad2/rate/r7
   * - 13
     - new detector and search, reference options
     - 332 s
     - 5457, 2657
     - 2.50232 GHz
     - +0.1848, +0.1158 degree
     - build/quad2/rate/n0
   * - 14
     - new detector and search, reltol 1e-2
     - 172 s
     - 2109, 468
     - 2.50073 GHz
     - +0.1668, +0.0759 degree
     - build/quad2/rate/n1

trtol changed nothing, point for point, and its longer time is the load of the machine. With klu the run stopped before the operating point with "doAnalyses: out of memory", although the machine had 21 GB free, so klu is not used on this deck. Any chgtol above 1e-16 takes the simulator to the 8 ps longest step (1806 points in 14 ns) and moves a spacing by 0.06 to 0.1 degree, which fails the comparison. Attempts 13 and 14 repeat the comparison on the deck as it now stands (build/quad2/q2, stopped at 14 ns). reltol 1e-2 with chgtol 1e-16 keeps both spacings within 0.041 degree of the reference in both pairs and runs the transient in about half the reference's time (137 s against 294 s, and 104 s against 259 s, of elapsed transient time in the logs), so the deck now runs with reltol 1e-2. Its ring runs 0.064% slower than the reference's, well inside the testbench's 2% check.

Estimate
--------

Attempt 8 spends about 119 CPU-seconds on the 14 ns transient, 8.5 s a nanosecond, and about 96 s on the operating point. Attempt 14 spends about 105 CPU-seconds on the transient, 7.5 s a nanosecond, and about 67 s on the operating point. A sample of 694 ns then costs 88 to 100 CPU-minutes on the machine as loaded for these runs. Scaled by the ratio of attempt 5 to attempt 1 it would be about 75 CPU-minutes on a quiet machine. All of these are over the 60 CPU-minutes below which a sample is run by hand, so no sample was run to the end.

Six-bit trim and the first long sample
--------------------------------------

pll_ctrl's trim is now 6 bits with the mid code 32, and pll_ctrl gives its pll_ctrl_trim a DECISION_CYCLES of 16: 13 clk cycles for the duty settling of 160 ns (DUTY_SETTLE_NS) and the detector's 3 (TRIM_CYCLES). The testbench still drove the 5-bit ports with a trial of four cycles. It now compiles the wrapper at six bits, reads the trial length from pll_ctrl through Icarus and passes it to the wrapper. A search is then twelve trials of 17 cycles, and the mean is applied at most 206 clk cycles (2637 ns) after the start level rises. The stop time of a sample at tt grows from 694 ns to 2793 ns, and the 150 ns given to the duty correctors are now 5% of it.

The first try ran on an intermediate merge (commit 7baf65f) that had lost the ring's node followers and its mode_in port, and stopped at once on the missing ring_follower. signoff takes no single sample (``--samples`` must be 0 or at least 2), so two were asked for and the run was stopped in the first.

The sample below was therefore run on an export of the main line at abdb471 (build/main_tree, whose ring has no followers and whose deck feeds divider_mode from ph3 and phmid), with the testbench change applied, by the same command with its run folder build/q1_tt (sample 1, seed 1, tt with mismatch, schematic). It was stopped before the end.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - CPU time of ngspice when stopped
     - 4737 s
   * - simulated time reached
     - 645.8 ns of 2793 ns
   * - trials reached
     - about 2.2 of 12, in the unswapped state
   * - CPU time before the transient
     - about 530 s
   * - transient rate
     - 6.4 CPU-seconds a nanosecond to 468 ns, 6.8 from there to 646 ns
   * - whole run rate, operating point included
     - 7.3 CPU-seconds a nanosecond
   * - estimate of a whole sample
     - 5.1 to 5.4 CPU-hours, with the operating point and the transient at those two rates

The simulated times and the split between operating point and transient come from ngspice's progress lines in build/q1_tt/spec/quadrature/tt_sample_1/quadrature/quadrature.log, one for every quarter second of CPU time. The run gave no codes, no decisions and no error_deg, because no waves are written before the end of the transient.

Status
------

Open. The row quadrature has no figure yet. A sample is about 20 times the budget of 15 CPU-minutes and far over the 30 minutes of a testbench run, so the testbench stays in benches/long.toml under ``make quadrature``, with 720 minutes a run. Most of a sample is the duty settling that pll_ctrl waits in each of the twelve trials. A start that already holds the correctors' settled integrator voltages, taken from the duty testbench, would only cut the 150 ns before the search.
