Quadrature testbench over its time limit
========================================

The older form of the quadrature testbench ran one transient a sample. The ring was held open-loop at the point where the whole transistor deck runs at 2.5 GHz (band 20 at vctrl 1.6828 V at tt, band 47 at 1.6270 V at ss_hot and band 5 at 1.5717 V at ff_cold, from the probe runs of the loop testbench in build/trio_tt, trio_ss_hot and trio2_ff_cold, schematic). It ran on the real bias cell and drove both divider chains, with the mode divider off. Both out_buffers carried their lane loads, the quad_detector sat on the delivered outputs, and the logic clock came from a 156.25 MHz source through 50 ohm, the reference buffer and refdiv. The trim search was pll_ctrl_trim with the detector's input synchroniser, compiled by Icarus and run through d_cosim. Kit buffers drove qtrim and qd_swap in place of the output flip-flops of pll_ctrl.

The deck started from node voltages merged from the operating points of the bias cell and of the ring, divider and output groups of the loop testbench. The duty correctors got 150 ns, the search then started at the next clk edge, and the mean code was applied one clk cycle after the last decision, as the sequencer does. The run stopped 1.5 ns after the mean was applied plus a measuring window of 4 ns. error_deg was the worse of the I to Q and IB to QB rising-edge spacings against 90 degrees over that window.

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

Sign-off form in short runs
---------------------------

The testbench now records the detector and the true spacings at a few codes in short transistor runs and runs the trim search in the logic on those records. Each run is one ngspice process on one deck (benches/quadrature.sp), and only the code, the swap waveform, the stop time and the starting state change from run to run.

The deck holds the bias cell, the ring, both out_buffers with their lane loads and the quad_detector on the delivered outputs. The ring is held at its lock point through the loop filter, fed from a source behind 100 k, so vctrl sees the filter's impedance. The taps carry what the dividers present: the main chain's first cml_div2 on ph1 and the mode chain's first cml_div2_direct on mode_in and phmid, with 20 fF for each next latch, and the dummy followers on ph3, as in the ring testbench. The clk of the duty comparators and the detector is a 78.125 MHz source behind 50 ohm and two kit inverters. qtrim and qd_swap come from kit buffers on static sources, in place of the flip-flops of pll_ctrl. Left out are the dividers beyond their first stage, the reference buffer and refdiv, pfd, cp and pll_ctrl itself.

The lock point is the whole deck's at the nominal corner (band 20 at 1.3247 V at tt, band 45 at 1.3735 V at ss_hot, band 5 at 1.3482 V at ff_cold, from the loop testbench's whole-deck probes in the clean-clone sign-off run at 5ccfe4c, schematic). Mismatch moves the open ring by up to 10% (2.4244 GHz for seed 1 and 2.7533 GHz for seed 2 at tt), so each sample first runs a 10 ns probe there and moves to the band and vctrl that bring it to 2.5 GHz with vctrl nearest vmid, using the whole-deck gain and the band step of the corner. It probes again at each new point, up to three probes, until the ring is within 1% of 2.5 GHz. A record whose ring is more than 2% from 2.5 GHz fails.

A sample runs as follows.

#. The probe, from node voltages merged from the ring testbench's bias, output and ring groups, each solved alone, with the ring kicked by a short low pulse on ring_en.
#. Code 32 from the merged start at the sample's lock point, with the correctors' nodes of both out_buffers set to the settled values of the nominal corner (benches/quadrature_start.toml, made by ``make quadrature_start``). After SETTLE_FIRST the detector's decision is read at a clk edge with swap low, swap rises 0.5 ns later, and a second decision is read at the next edge. The averaged detector level (fx less fy) is read before each edge, and the I to Q and IB to QB spacings over the 10 ns windows before the first read.
#. The end of each half of the trim range in which a search can end (code 0 where a decision at code 32 points down, code 63 where it points up, both when the two swap states disagree), from the node voltages at the end of the code-32 run (wrnodev), with the Q corrector moved by the nominal table's change from code 32. These runs settle for SETTLE_CODE and read as above, two at a time.
#. pll_ctrl_trim with its DECISION_CYCLES taken from pll_ctrl and the pll_ctrl_sync synchroniser runs in Icarus on a decision table for each swap state. The averaged level is interpolated linearly over the code between the recorded codes, and codes beyond them take the nearest recorded level. The comparator's trip lies midway between the nearest levels of opposite decisions.
#. A last run at trim_mean with swap low, from the end state of the nearest recorded code with the Q corrector interpolated between the recorded end states. After SETTLE_FINAL, error_deg is the worse of the I to Q and IB to QB rising-edge spacings against 90 degrees over 10 ns.

Every run prints the drawn mismatch (nsmm_rsh, nsmm_w and nsmm_l) of four rhigh resistors, in the I buffer, the Q buffer and the detector. The testbench fails unless every run of the sample printed the same values, and prints how many runs it compared (same_draws_runs). A sample ends at a code limit when either search ends at 0 or 63. It is printed as at_code_limit, and its error_deg counts like any other. A record or last run whose spacing moved by more than 0.1 degree between its last two windows gives settled = 0.

What this form leaves to other testbenches is printed beside the figure. The search's live sequence (when a decision arrives inside a trial, the 13 cycles of duty settling that pll_ctrl waits, the sequencer's start and the application of the mean) is the logic testbench's. The detector's decision at every clk edge after each step and its settling are the detector testbench's. A decision at a code between the recorded ones is interpolated from the averaged level, not simulated, and the chosen code is measured in the last run.

The runs below are ``signoff sim benches/long.toml quadrature --corner tt --samples 2 -j 1 --out FOLDER`` (schematic, with mismatch). The CPU time is that of every ngspice process of the sample. The machine was shared with other runs throughout.

The nominal table at tt comes from ``signoff sim benches/long.toml quadrature_start --corner tt --samples 0 -j 1 --out build/qs_tt`` (schematic, no mismatch), which runs code 32 for 195 ns from the merged start and codes 0 and 63 for 195 ns each from its end. That run stopped on a read of the testbench as first written, after all three transients, so the table was taken from their end states (code0_end.ic, code32_end.ic and code63_end.ic). Its ring ran at 2.5002 GHz at band 20 and 1.3247 V. From the merged start the spacings came within 0.1 degree of their final values after about 50 ns. After the step from code 32 to code 0 or 63 with the correctors unmoved, I to Q went from -3.26 to -2.55 degrees (and +3.26 to +2.52) in about 50 to 60 ns. Between 100 and 160 ns the spacings held within 0.05 degree at -2.53, +0.05 and +2.52 degrees at codes 0, 32 and 63, a trim span of plus and minus 2.5 degrees at tt. The three runs took about 46 CPU-minutes. The table holds only tt, because the other corners were not run.

.. list-table::
   :header-rows: 1

   * - figure
     - attempt 15, seed 1
     - attempt 16, seed 1
     - attempt 16, seed 2
   * - SETTLE_FIRST, SETTLE_CODE, SETTLE_FINAL
     - 50, 30, 25 ns
     - 90, 30, 25 ns
     - 90, 30, 25 ns
   * - probe, band and vctrl of the sample
     - 2.4244 GHz, band 21 at 1.4565 V
     - 2.4244 GHz, band 21 at 1.4565 V
     - 2.7533 GHz, band 16 at 1.4144 V
   * - ring in the last run
     - 2.4706 GHz
     - 2.4708 GHz
     - 2.6000 GHz at code 32, so the sample stopped there
   * - code 32, I to Q and IB to QB
     - +3.797, +1.137 degrees (moved 0.684)
     - +3.957, +1.853 degrees (moved 0.044)
     - none
   * - other recorded codes
     - code 0: +1.262, -0.450 degrees (moved 0.211)
     - code 0: +1.301, -0.383 degrees (moved 0.162)
     - none
   * - decisions (averaged level) at code 32, swap low and high
     - 1 (22.8 mV), 0 (-6.3 mV)
     - 1 (22.6 mV), 0 (-5.8 mV)
     - none
   * - searches, mean
     - 0 (code limit), 15, mean 8
     - 0 (code limit), 15, mean 8
     - none
   * - error_deg (I to Q, IB to QB) at the chosen code
     - 2.109 (+2.109, +0.297)
     - 2.097 (+2.097, +0.322)
     - none
   * - spacing moved in the last run's last 10 ns
     - 0.006 degree
     - 0.021 degree
     - none
   * - runs that printed the same draws
     - 4 of 4
     - 4 of 4
     - none
   * - CPU time of the sample (probe, code 32, other codes, last run)
     - 12.3 minutes (64, 302, 205, 150 s)
     - 15.9 minutes (69, 441, 287, 177 s)
     - (77, 500 s)
   * - wall time of the sample
     - 12.3 minutes
     - 16.6 minutes
     - none
   * - run folder
     - build/q_tt2/spec/quadrature/tt_sample_1
     - build/q_tt3/spec/quadrature/tt_sample_1
     - build/q_tt3/spec/quadrature/tt_sample_2

Attempt 15 was stopped in its second sample. In attempt 16 the probe of seed 2 found the ring 10% fast, and the move of four bands down, from the nominal gain and band step, left it 4% fast, so the sample failed its frequency check after the code-32 run. The testbench now probes again at each new point, up to three times, until the ring is within 1% of 2.5 GHz.

Attempt 17 ran seed 2 again by hand with the repeated probe (``python3 benches/quadrature.py`` with the environment of signoff and the header and netlist of build/q_tt3/spec/quadrature/tt_sample_2, in build/q_tt4/tt_sample_2, schematic). Its probes gave 2.7533 GHz in band 20, 2.6029 GHz in band 16 at 1.4144 V and 2.5421 GHz in band 14 at 1.6453 V, and the sample ran in band 14 at 1.2585 V, where its ring ran at 2.4940 GHz. At code 32 I to Q was +3.539 and IB to QB +1.857 degrees (moved 0.161), at code 0 +0.662 and -0.828 degrees (moved 0.138). The decisions at code 32 were 1 (15.5 mV) and 0 (-3.7 mV). The searches ended at 0 (a code limit) and 15, mean 8, and error_deg at code 8 is 1.550 degrees (I to Q +1.550, IB to QB -0.200, moved 0.031). All six runs printed the same draws. The sample took 18.0 CPU-minutes (three probes of 77 to 78 s, then 441, 238 and 143 s) and 18.1 minutes of wall time. Its code-32 record had not settled: its IB to QB spacing rose from 1.14 to 2.09 degrees between the read with swap low and the one with swap high. With 90 ns the same record moved 0.044 degree, so SETTLE_FIRST is 90 ns. The correctors of a mismatch sample settle from the nominal table, not from their own values, which the table cannot hold. The code-0 record of seed 1 still moved 0.162 degree in its last 10 ns after 30 ns, so SETTLE_CODE is short by about 20 ns, and settled is 0 in both attempts.

Every run of a sample printed the same draws, across both attempts of seed 1 too, while seed 1 and seed 2 differ (nsmm_rsh of the Q buffer's xrbp is 1.138 and -0.084).

In seed 1 the detector's averaged level carries about 8 mV of offset common to both swap states (22.6 and -5.8 mV at code 32, 9.1 and 7.3 mV at code 0), about 1.2 degrees at its slope of about 6.5 mV a degree. The unswapped search therefore runs to code 0, while the swapped one ends at 15. I to Q and IB to QB differ by about 2 degrees at every code, which is a difference of about 0.55% between the duty cycles of Q and I. The trim moves both spacings alike, so that difference alone leaves 1 degree. At the chosen code 8, I to Q is 2.10 degrees, a miss of the 2-degree limit.


Status
------

Open. The sign-off form runs. At tt, seed 1 gives error_deg = 2.10 degrees against the limit of 2 (attempt 16, build/q_tt3) and seed 2 gives 1.55 degrees (attempt 17, build/q_tt4), both schematic and both with the unswapped search at code 0. The trim spans about plus and minus 2.5 degrees at tt, while both seeds need about 3 degrees down. A sample takes 15.9 and 18.0 CPU-minutes against the 12 of the plan, at 4.2 to 5.3 CPU-seconds a nanosecond on the shared machine over about 205 ns of simulated time and five to seven operating points. The 90 ns in which a sample's correctors settle from the nominal table is the largest part. A sample whose swap states disagree at code 32 records both halves, about 5 CPU-minutes more, and each further probe adds about 1.3.

The testbench stays in benches/long.toml (``make quadrature``) until these are done: the nominal tables of ss_hot and ff_cold (``make quadrature_start QUADRATURE_CORNERS=ss_hot,ff_cold``), without which those corners start their correctors from the merged operating points and print settled = 0; about 20 ns more of SETTLE_CODE; and a sample within 12 CPU-minutes.
