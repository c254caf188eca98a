Static ref-to-fb offset in the settling run
===========================================

The settling run of the loop testbench at tt (behavioural ring and divider fitted at tt, transistor bias, pfd, cp, loop_filter and refdiv, 1.5 us from vctrl preset to 1.455 V with the reference 0.4 ns late, 20 ps longest step) settled with fb leading the reference by 19.0 to 22.4 ps over the last 64 reference cycles (20.7 ps mean), so it does not meet the 20 ps lock window. Every one of those cycles held exactly 16 ring cycles.

The offset is not in the logic or in the dc currents. In lock the pfd's UP and DN outputs rise 230 ps after their own clock edges (refin and fb), the same delay on both sides, and both fall together, so the DN pulse is 19.5 ps wider than the UP pulse (486 ps against 467 ps). The pump's dc currents at 1.455 V differ by 0.17 % (50.73 uA up, 50.64 uA down), which accounts for under 1 ps over a 470 ps overlap. The pump therefore delivers more charge through its UP path than through its DN path for equal pulses during the overlap, most likely because the UP switch is driven through the high-voltage level shifter and switches differently from the DN switch, and the loop pays for the difference with fb early. The pump's own testbench gave about 11 ps at 1.4 V with its bench bias; at the lock point and with the bias block the offset is about twice that.

The fix belongs to the cp (matched switching of the UP and DN paths, or a shorter overlap once the level shifter allows it). The lock criterion is unchanged.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - attempt
     - run
     - settling run
     - result
   * - 1
     - scratch, behavioural ring and divider at 2.5 GHz
     - from 1.455 V, reference 0.4 ns late
     - fb ahead by 19.0 to 22.4 ps over the last 64 cycles, 16 ring cycles each, lock missed
   * - 2
     - scratch (build/loop/dev), phase-domain ring and divider
     - from 1.3927 V, the ring testbench's lock point, where the fitted ring ran 5.74 MHz fast, reference 0.4 ns early
     - fb ahead by 32.5 to 37.8 ps at the end and still settling, lock missed; UP pulses 465 ps and DN pulses 500 ps wide in the last cycles, spur -53.6 dBc, model error 8.8 %
   * - 3
     - ``signoff sim signoff/solidquad.toml loop --corner tt -j 1`` (build/loop/loop1), phase-domain ring and divider
     - from 1.3683 V, the fitted ring's lock point, where it ran 1.34 MHz fast, reference 0.4 ns early
     - fb ahead by 12.2 to 14.0 ps over the last 64 cycles, 16 ring cycles each, lock held; spur -54.3 dBc, model error 4.4 %
   * - 4
     - ``signoff sim signoff/solidquad.toml loop --corner tt -j 1`` (build/loop2/loop_tt5), repaired ring and pump, ibias from the ring's copy (52.7 uA)
     - from 1.5031 V, the fitted ring's lock point in band 20, where it ran 7.4 MHz slow after the disabled pump pulled vctrl down, reference 0.4 ns early
     - fb ahead by 8.5 to 14.1 ps over the last 64 cycles (mean 11.2 ps), 16 ring cycles each, within the window; spur -71.6 dBc, model error 36.1 %
   * - 5
     - ``signoff sim signoff/solidquad.toml loop --corner ff_cold -j 1`` (build/loop2/loop_ff_cold), repaired ring and pump, ibias from the ring's copy (37.8 uA)
     - from 1.4288 V, the fitted ring's lock point in band 5, where it ran 0.44 MHz fast, reference 0.4 ns early
     - fb behind by 4.1 to 8.2 ps over the last 64 cycles (mean 6.4 ps), 16 ring cycles each, within the window; spur -69.1 dBc, model error 16.0 %
   * - 6
     - ``signoff sim signoff/solidquad.toml loop --corner tt -j 1`` (build/wt/h-loop/build/base_tt), revised ring, the 48 k, 15 pF and 0.24 pF filter, the cp's down vctrl gate at 10.25 um, ibias from the ring's copy (51.0 uA)
     - from 1.4963 V, the fitted ring's lock point in band 18, where it ran 1.55 MHz fast, reference 0.4 ns early
     - fb behind by 16.5 to 21.1 ps over the last 64 cycles (mean 18.5 ps), 16 ring cycles each, lock missed; spur -72.2 dBc, model error 10.3 %
   * - 7
     - as attempt 6 on the 188 fF delay capacitors, with the down vctrl gate at 9.75 um and fb buffered like ref ahead of the pfd, measured from refin to fbin (build/wt/h-fbbuf/build/fb_tt)
     - from the fitted ring's lock point in band 20
     - fb behind by 0.5 to 3.4 ps over the last 64 cycles (mean 2.1 ps), 16 ring cycles each, within the window; spur -75.9 dBc, model error 16.4 %

The third attempt meets the lock window at tt with the present pump. Its margin rests on the pump's static offset at the lock point, which the pump's redesign is to bring within 10 ps at every corner and at both ends of vctrl. The second attempt showed that the static offset of the present pump depends on vctrl (about 20 ps at 1.455 V, about 33 ps near 1.37 V), and that a start away from the fitted ring's own 2.5 GHz point adds a frequency step whose tail, set by the filter zero at R C1 = 0.95 us, outlasts the run. The settling run now starts at the fitted ring's own lock point.

The sixth attempt missed the window although the pump testbench, read once vctrl had settled, gave about +7 to +12 ps for that pump. fb reached the pfd straight from the divider's last flop with a 120 ps edge (and from the phase-domain block with its own 40 ps tanh edge), while the pump testbench drives both pfd inputs through the reference buffer, and the pfd's zero-charge point moves with the fb edge's shape (doc/failures/loop-static-offset-fb-edge.rst). With fb buffered like ref the seventh attempt settles at +2.1 ps at tt.
