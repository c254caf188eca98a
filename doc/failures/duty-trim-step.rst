Delay trim step
===============

The Q out_buffer's delay trim loads p2 and n2 with binary groups of PMOS gates whose channels end on the trim bits, so a high bit adds gate capacitance while the node is low. The trim has 6 bits (trim5 to trim0), and the I buffer's trim is tied to code 32. The plan asks for at most 0.5 degree a code at ss_hot, the largest step, and at least plus and minus 6.5 degrees about code 32 at ff_cold, the smallest span (architecture, section Logic, step 4).

The trim deck (benches/duty_trim.sp) holds both buffers with their lane loads on ring tap stand-ins a quarter period apart. Both start at code 32 for 110 ns, and the Q trim then steps to code 0, to code 63 and to code 31 for 80 ns each, so that the corrector has settled when the spacing is taken, as in the trim search. The spacing from a rising edge of I to the next rising edge of Q is averaged over the last 10 ns of each segment, and the duty cycle of all four outputs is taken over the same window. Code 31 gives the step at the middle, where bit 5 turns on and every lower bit turns off, which is the step that the binary weights are most likely to spoil. It runs by hand from a finished duty run, for example ``python3 benches/duty.py trim build/bufwork/h1_tt/spec/duty/tt_sample_1 build/bufwork/trim_tt``.

Earlier runs
------------

With 5 bits and 0.55 um units the step was 0.183 degree a code at tt, and a scratch netlist with 1.55 um units gave 0.380 (runs trim_tt and trim_tt_wide in build/duty2/ of the duty2 worktree, 40 ns after each change). Those figures were taken before the corrector had settled.

A 6-bit trim of 1.1 um units was tried on the ring-tap testbench (doc/failures/duty-bench-ring-taps.rst, run n2_tt). With the corrector settled, the I-to-Q spacing went from 83.83 degrees at code 0 to 95.05 at code 63 at tt, which is 0.178 degree a code, hardly more than the 5-bit unit of half the width gave. The corrector takes back much of the step, because the PMOS gates slow the rising edge of p2 far more than its falling edge, and the corrector then restores the duty by moving the other edge. The same trim made the correctors ring, so it was not kept.

PMOS unit of 0.28 um
--------------------

With a unit of 0.28 um, code 32 loads p2 and n2 with the same 9 um of gate as code 16 did before, and the correctors keep the loop they were tuned with. The span was that of the 5-bit trim and the step half as large.

.. list-table:: I-to-Q spacing, schematic, mismatch sample 1, 0.28 um unit
   :header-rows: 1

   * - corner
     - code 0 (deg)
     - code 32 (deg)
     - code 63 (deg)
     - largest step (deg a code)
     - run
   * - tt
     - 86.17
     - 88.71
     - 91.26
     - 0.082
     - trim_tt
   * - ss_hot
     - 85.32
     - 88.07
     - 90.54
     - 0.086
     - trim_ss_hot
   * - ff_cold
     - 86.59
     - 88.94
     - 90.67
     - 0.073
     - trim_ff_cold

The runs are ``python3 benches/duty.py trim build/bufwork/h1_C/spec/duty/C_sample_1 build/bufwork/trim_C`` in the buffer worktree, so each takes the netlist and mismatch of sample 1 of the duty run at that corner.

The trim deck with code 31 and the duty errors (run build/trim0_tt of the h-trim worktree, the header of the same sample with the cells of this trim) gives the same spacings at tt to the last digit, a step of 0.139 degree from code 31 to 32, 1.7 times the mean step, and a duty error of at most 0.18% at any code. At ss_hot (build/trim0_ss_hot, from build/bufwork/h1_ss_hot/spec/duty/ss_hot_sample_1 of the buffer worktree) the spacings are again the same, the step from code 31 to 32 is only 0.010 degree and the duty error at most 0.49%. The middle step is thus of the order of the corrector's residual ripple in the window, and it takes a finer reading than one 10 ns window to judge it.

The span requirement was not met. The step stayed well within 0.5 degree at ss_hot, but the span about code 32 at ff_cold was only 2.35 degrees down and 1.73 up, against 6.5 each way. With the corrector settled the step changed little between corners (0.073 to 0.086 degree a code). A span of that size needs about four times that gate capacitance, and the trim must move both edges of p2 alike, so that the corrector does not take the step back.

Paired PMOS and NMOS units
--------------------------

The next trim put an NMOS gate group beside each PMOS group on p2 and n2, with its channel on the inverted trim bit (an sg13g2_inv_1 a bit inside the buffer), so that a high bit loads the node while it is high as well as while it is low. Both devices of a unit had the same width and l = 0.13 um.

.. list-table:: I-to-Q spacing, schematic, mismatch sample 1, paired units
   :header-rows: 1

   * - unit (um)
     - corner
     - code 0 (deg)
     - code 31 (deg)
     - code 32 (deg)
     - code 63 (deg)
     - mean step (deg a code)
     - step 31 to 32 (deg)
     - worst duty error (%)
     - run
   * - 0.6
     - ff_cold
     - 82.12
     -
     - 90.05
     - 96.47
     - 0.248
     -
     - 0.57
     - trim1_ff_cold
   * - 0.7
     - ff_cold
     - 82.15
     - 89.90
     - 90.25
     - 96.96
     - 0.253
     - 0.353
     - 0.72
     - trim2_ff_cold
   * - 0.7
     - ss_hot
     - no figure
     -
     -
     -
     -
     -
     -
     - trim2_ss_hot

Each run is ``python3 benches/duty.py trim build/srcN_C build/trimN_C`` in the build folder of the h-trim worktree, where build/srcN_C holds the header of sample 1 of the duty run at that corner (build/bufwork/h1_C of the buffer worktree) and the cells with the trim under test. The mean step is the larger of the two halves, and the duty error is the largest distance of any of the four outputs from 50% at any code.

At ff_cold the 0.7 um unit reaches 8.10 degrees below code 32 and 6.71 above it, so the span about code 32 is met by 0.21 degree on the upper side. The 0.6 um unit gave 7.94 and 6.42. A width 17% larger thus gave only 2 to 4.5% more span, because p2 is now slew-limited and its delay no longer grows in proportion to the load. The corrector still takes back part of each step. Just after code 0 is applied the spacing is 80.58 degrees and it settles to 82.15, and just after code 63 it is 100.52 and settles to 96.96, so the PMOS group still loads the rising edge of p2 more than the NMOS group loads the falling edge. The step from code 31 to 32 is 0.353 degree, 1.4 times the mean step, so bit 5 weighs more than the lower bits together.

At ss_hot the 0.7 um trim gave no figure ("no edge in the window"). Both buffers drop output edges from the start, the I buffer at its fixed code 32 as well. A 40 ns run at code 32 (build/short2_ss_hot) shows p1 swinging from 0.05 to 1.04 V but p2 only over about 0.5 V (0.08 to 0.57 V at 10 ns), so the p2 inverter (4 and 6 um) cannot drive 45 um of trim gate a node at mid-code, five times the load the corrector was tuned for. With that inverter doubled (build/short3_ss_hot) p2 swings about 0.6 V and p1 falls to 0.18 to 0.87 V, and edges are still dropped. The paired trim is therefore not in the netlist, and the 0.28 um PMOS trim stays.

A trim that meets the span at ff_cold needs about 45 um of gate a node at mid-code, so the taper ahead of it (p1 and p2 with the ac-coupled first stage) must be scaled with it and the corrector tuned again for the heavier chain, or the trim moved to a node with a proportionally stronger driver. The NMOS group should then be wider than the PMOS group so that both edges move alike, and the step from code 31 to 32 must be checked at ss_hot, where the step is largest.
