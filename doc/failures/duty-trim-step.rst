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

Resistor ahead of the trim
--------------------------

A delay made of gate capacitance alone follows the drive strength of the stage ahead of it, so a trim that spans enough at ff_cold overloads that stage at ss_hot. The next trims therefore put a poly resistor (rhigh) between a taper stage and the next gate, with paired PMOS and NMOS units (l = 0.13 um, the NMOS channels on bits inverted by an sg13g2_inv_1 inside the buffer) on the far end. The added delay is then set mostly by that resistor and the trim capacitance, and rhigh's temperature coefficient of about -2300 ppm/K lowers it at ss_hot (0.99 of its typical value with the wcs sheet at 125 C, 0.87 with the bcs sheet at -40 C), which offsets the slower devices.

The sizes were first set on a scratch deck of the chain alone (a 4/6 um inverter driven by a 2.5 GHz source, the stages of the buffer, 150 fF of output load, codes 0, 31, 32 and 63, corner models without mismatch), in build/rc of the s17-buf worktree. Its spans agree with the trim deck within about 0.4 degree where both were run (trim at p1 below, 9.07 and 7.65 degrees on the rising edge against 8.75 and 7.54), but it has no corrector and an ideal first stage.

.. list-table:: Resistor-loaded trims, trim deck, schematic, mismatch sample 1
   :header-rows: 1

   * - node
     - resistor
     - unit (um)
     - corner
     - code 0 (deg)
     - code 31 (deg)
     - code 32 (deg)
     - code 63 (deg)
     - mean step (deg a code)
     - step 31 to 32 (deg)
     - worst duty error (%)
     - run
   * - p1 to p2
     - 1 k
     - 0.35
     - ff_cold
     - 80.67
     - 89.14
     - 89.41
     - 96.96
     - 0.273
     - 0.273
     - 0.46
     - trimA_ff_cold
   * - p1 to p2
     - 1 k
     - 0.35
     - ss_hot
     - no figure
     -
     -
     -
     -
     -
     -
     - trimA_ss_hot
   * - p3 to the output stage
     - 210 ohm
     - 1.1
     - ff_cold
     - 81.27
     - 89.04
     - 89.41
     - 96.27
     - 0.254
     - 0.368
     - 0.27
     - trimC_ff_cold
   * - p3 to the output stage
     - 210 ohm
     - 1.1
     - ss_hot
     - 82.99
     - 86.83
     - 86.47
     - 97.56
     - no figure
     - no figure
     - 26.0
     - trimC_ss_hot

Each run is ``python3 benches/duty.py trim build/srcX_C build/trimX_C`` in the s17-buf worktree, where build/srcX_C holds the header of sample 1 of the clean-clone duty run at 5ccfe4c at that corner and the cells with the trim under test (the resistors are rhigh 6 um wide, 4.26 um long for 1 k and 0.8 um for 210 ohm).

Both trims meet the span at ff_cold (8.75 and 7.54 degrees about code 32 with the trim at p1, 8.14 and 6.87 with the trim after p3), and the step stays near a quarter of a degree. Neither works at ss_hot.

With the trim between p1 and p2, both buffers dropped edges at ss_hot. A 40 ns run at code 32 (build/shortA_ss_hot) shows why. The first stage is driven through its coupling capacitor with gp swinging only 0.40 to 0.71 V, so p1 behaves as a linear amplifier whose swing falls with its load, and with the resistor and the trim behind it p1 swung only 0.3 to 0.8 V and p1t 0.42 to 0.70 V. Moving the trim behind p2, with p2 enlarged to 6 and 9 um and 0.7 um units behind 500 ohm, did the same (build/shortB_ss_hot, p1 0.15 to 0.90 V, p2t 0.29 to 0.70 V at 20 ns), because the larger p2 loads p1 in turn.

With the trim after p3 (p3 at 12 and 18 um, which loads p2 with the 30 um of gate that p3 and the former trim gave it, so p1 and p2 see their former loads), every edge came through at ss_hot, but both correctors rang, the I buffer at its fixed code 32 as well. The complement output of the I buffer swung between 24 and 76% with a period near 40 ns to the end of the run, so the spacings read at ss_hot are taken on ringing outputs and give no step. The scratch deck shows the cause. The trim node does not settle within a half period at ss_hot (it swings 0.08 to 1.02 V with vdd at 1.14 V), so a duty change ahead of it returns as a shift of its mean and is amplified. A change of 2.5% at the input moved the output's mean by 3.0 times as much at ss_hot and 1.18 times at ff_cold, against 1.06 and 1.00 for the chain without the trim, and the corrector's loop gain rises by the same factor. A smaller resistor (about 95 ohm) still gave 1.97 at ss_hot.

The trim after p3 is therefore not in the netlist, and the 0.28 um PMOS trim stays. A trim that meets the span needs a node that settles within a half period at ss_hot, with its duty gain there within about 1.3 of that at ff_cold. That asks for a stronger stage ahead of the trim and a first stage that can drive it (the coupled first stage is the limit today), or a corrector retuned for the larger and more variable gain, with its settling checked against the 150 ns at ff_cold.
