Delay trim step
===============

The Q out_buffer's delay trim loads p2 and n2 with binary groups of PMOS gates whose channels end on the trim bits, so a high bit adds gate capacitance while the node is low. The trim has 6 bits (trim5 to trim0), and the I buffer's trim is tied to code 32. The plan asks for at most 0.5 degree a code at ss_hot, the largest step, and at least plus and minus 6.5 degrees about code 32 at ff_cold, the smallest span (architecture, section Logic, step 4).

The trim deck (benches/duty_trim.sp) holds both buffers with their lane loads on ring tap stand-ins a quarter period apart. Both start at code 32 for 110 ns, and the Q trim then steps to code 0 and to code 63 for 80 ns each, so that the corrector has settled when the spacing is taken, as in the trim search. The spacing from a rising edge of I to the next rising edge of Q is averaged over the last 10 ns of each segment. It runs by hand from a finished duty run, for example ``python3 benches/duty.py trim build/bufwork/h1_tt/spec/duty/tt_sample_1 build/bufwork/trim_tt``.

Earlier runs
------------

With 5 bits and 0.55 um units the step was 0.183 degree a code at tt, and a scratch netlist with 1.55 um units gave 0.380 (runs trim_tt and trim_tt_wide in build/duty2/ of the duty2 worktree, 40 ns after each change). Those figures were taken before the corrector had settled.

A 6-bit trim of 1.1 um units was tried on the ring-tap testbench (doc/failures/duty-bench-ring-taps.rst, run n2_tt). With the corrector settled, the I-to-Q spacing went from 83.83 degrees at code 0 to 95.05 at code 63 at tt, which is 0.178 degree a code, hardly more than the 5-bit unit of half the width gave. The corrector takes back much of the step, because the PMOS gates slow the rising edge of p2 far more than its falling edge, and the corrector then restores the duty by moving the other edge. The same trim made the correctors ring, so it was not kept.

Present unit
------------

The unit is now 0.28 um, so code 32 loads p2 and n2 with the same 9 um of gate as code 16 did before, and the correctors keep the loop they were tuned with. The span is that of the 5-bit trim and the step is half as large.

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

The span requirement is not met. The step stays well within 0.5 degree at ss_hot, but the span about code 32 at ff_cold is only 2.35 degrees down and 1.73 up, against 6.5 each way. With the corrector settled the step changes little between corners (0.073 to 0.086 degree a code). A span of that size needs about four times the present gate capacitance, and that trim must move both edges of p2 alike, so that the corrector does not take the step back and has no duty step to correct. An NMOS gate group on the inverted trim bits beside each PMOS group does that. The corrector must then be tuned again for the heavier node, and the duty testbench repeated at every corner.
