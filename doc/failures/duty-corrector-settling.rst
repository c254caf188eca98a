Duty corrector settling and its target
======================================

The quadrature testbench needs the duty correctors settled within 150 ns of a start (design review P4). The duty testbench starts from the operating point with static inputs, where both integrators sit at a rail, and counts the corrector as settled once every later cycle of both outputs lies within 0.2% of the mean duty after 150 ns. It also prints the larger of the two averages against half after 150 ns (loop_error_pct). All runs below are ``signoff sim signoff/solidquad.toml duty --corner C --samples 0`` on the schematic without mismatch, with a 214 ns record and 8 ps steps, in build/duty.

What was seen
-------------

With the first cut's integrator (0.25 uA tail, 50 k and 1 pF, 4 um x 2 um mirror) outp came out of the start at 46.4% at tt and reached 50% only after about 230 ns (tt0), so the first cut does not meet P4 from a start.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - runs
     - integrator
     - tt
     - ss_hot
   * - tt1, ss1
     - 0.5 uA tail
     - 152 ns
     - rings from 13% to 59%, 212 ns
   * - tt_2, ss_hot_2
     - 0.25 uA, 0.5 pF
     - 156 ns
     - rings from 28% to 57%, not settled in the record
   * - tt_3, ss_hot_3
     - first cut, with the new comparator
     - not settled, outp at 49.5% and avgp 1.4% below half at 210 ns
     - 210 ns
   * - tt_4, ss_hot_4
     - 0.25 uA, 0.5 pF, 2 um x 1 um mirror
     - 150 ns, avgp still 0.7% below half at 210 ns
     - 131 ns, avgp 1.0% below half
   * - tt_5, ss_hot_5
     - 0.5 uA, 25 k, 0.5 pF, 2 um x 1 um mirror
     - not settled, outp overshoots to 51.0%
     - rings from 45% to 52%, not settled

The smaller mirror moves its pole from about 17 ns to about 4 ns, and that removed most of the ringing at ss_hot. The loop gain still differs several times between tt and ss_hot, because the first stage's swing at 2.5 GHz is smaller at ss_hot and a given control step moves the duty further there. A gain that settles tt quickly rings at ss_hot. The design keeps the tt_4 integrator. Its fast part settles within 150 ns at both corners, and a slow tail with a time constant near 100 ns is left at tt.

Where the corrector settles
---------------------------

Scratch runs of the duty testbench with a 688 ns record and 10 ps steps (build/duty/long_tt and long_ss_hot, schematic, no mismatch) show where the tt_4 integrator ends. The testbench's window (150 to 188 ns) lies within 0.15% of the settled duty at both corners.

.. list-table:: Settled corrector, 560 to 640 ns
   :header-rows: 1

   * - corner
     - duty outp, outn (%)
     - in the 150 to 188 ns window (%)
     - mean voltage (% of vdd)
     - avgp against half (%)
   * - tt
     - 50.01, 50.01
     - 50.04, 50.15
     - 49.37
     - -0.62
   * - ss_hot
     - 49.88, 49.88
     - 49.95, 49.86
     - 49.02
     - -0.98

At tt both outputs reach 50.01% by about 300 ns. At ss_hot a ripple of about 0.03% stays.

The corrector does not settle with the averages at half. The mean voltage lies 0.64% (tt) and 0.86% (ss_hot) below the crossing duty, because the rising and falling edges of an output have different shapes. The integrator holds its inputs 7.5 mV (tt) and 11 mV (ss_hot) apart, which nearly cancels that difference. Both terms move with the corner. loop_error_pct of the testbench prints the larger of the two averages against half, which is therefore not zero when the corrector has settled.

The duty comparator reads the same average. At tt its threshold of 48.5% of vdd then lies 0.88% below the settled avgp, less its own offset of about 0.14%, and the threshold of 51.5% lies 2.1% above it. The monitor therefore accepts crossing duties from about 49.3% to 52.2% at tt, and the check with the threshold shifted down holds with about 0.7% of margin before mismatch. At ss_hot that margin is about 0.4%. Both long runs read opposite decisions after settling. A detector that sees the crossing duty, or a comparator reference taken from the integrator's own balance point, would centre it. Neither has been tried.
