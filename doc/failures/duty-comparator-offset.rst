Duty comparator offset with the shifted threshold
=================================================

The monitor reads each duty comparator with its threshold at 51.5% and at 48.5% of vdd and expects opposite decisions (architecture, section Logic, step 5). The shift is set by resistor ratios, so any offset of the comparator itself moves both trip points by the same amount. All figures below are from the schematic at tt without mismatch unless a corner is named.

What was seen
-------------

The first duty testbench with the shift (``signoff sim signoff/solidquad.toml duty --corner tt --samples 0``, build/duty/tt1) settled both outputs within 0.13% of 50% but read 1 at both shifts, so the monitor check failed. The comparator's reference then hung on the selected transmission gate with nothing but its own gate and 5 fF, while avgp sat on 1 pF.

Causes and attempts
-------------------

1. The clocked pair (4 um x 1 um, chosen for a 2.8 mV offset) pulls its sources to ground at every rising clock edge and kicks its gates. A scratch copy of the testbench with the internal nodes written out (build/duty/comp) showed the reference gate falling by about 130 mV at each edge while avgp moved by a few millivolts, so avgp won every decision.
2. An identical transmission gate, always on, was placed in front of avgp, so that both gates saw the same network. A scratch deck of the comparator and its dividers alone, with avgp ramped through the threshold by 0.5 mV a clock cycle (build/duty/trip), then tripped 0.44% above the tap with a rising input and 0.10% above it with a falling one. Two effects remained. The kick is about 14 fC an edge, and avgp (40 k to the output) and the tap recovered from it at different rates, which moved the sampled difference by about 0.3%. The set-reset latch loaded ca and cb through gates whose input capacitance follows the stored state, which gave 0.34% of hysteresis.
3. With the taps made independent dividers of 40 k each, like the averages, the offset grew to 0.29% above a tap that itself sat 0.5% high at the sampling instant, because the rectified kick through the transmission gates still differed between the two sides.

Fix
---

A static preamplifier (4 um x 1 um pair, 4 uA tail, 100 k loads) now stands between avgp and thresh and the clocked pair, so the kick lands on two equal load resistors and not on the averages. Equal inverters load ca and cb ahead of a NOR latch. The clocked pair was reduced to 2 um x 0.5 um, whose offset the preamplifier divides by its gain. thresh carries only its gates and 5 fF. A 100 fF capacitor there was tried against the preamplifier's small Miller kick, but every shift then shared its charge with the 40 k tap and left the threshold 0.07 to 0.26% short on average over the following 30 ns (build/duty/tt_3 and ss_hot_3).

The scratch deck (build/duty/trip, schematic, no mismatch) gives these trip points, with no hysteresis left between rising and falling inputs (50.128% and 50.119% with no shift at tt).

.. list-table:: Trip points of the comparator, avgp ramped through the threshold
   :header-rows: 1

   * - corner
     - shifted up (%)
     - shifted down (%)
   * - tt
     - 51.63
     - 48.63
   * - ss_hot
     - 51.61
     - 48.61
   * - ff_cold
     - 51.64
     - 48.64

The 0.13 to 0.15% left in common is a systematic offset of the comparator. The dividers alone give a shift of 1.499 to 1.500% of vdd at every resistor corner from -40 to 125 C (scratch operating points of the three dividers, build/duty/res).

Under mismatch the testbench reads the comparator about 11 ns after each shift, in the window after 150 ns (``signoff sim signoff/solidquad.toml duty --corner C``, 6 samples, build/duty/final_tt, final_ss_hot and final_ff_cold). All six samples at ss_hot and at ff_cold gave opposite decisions. At tt two of six read 0 with the threshold shifted down, because avgp was still 0.9 to 1.4% below half at 188 ns (loop_error_pct), on its way to the 0.62% below half where the corrector settles (doc/failures/duty-corrector-settling.rst). The threshold against half where the comparator samples it came to 1.25 to 1.63% over those samples, against 1.50% for the dividers alone.

Offset under mismatch
---------------------

The same scratch deck with the kit's mismatch models (build/duty/trip, tt, seeds 1 to 5, schematic) moved the trip point by -0.69, +0.82, +0.04, -0.20 and -0.06% of vdd against the tap, where the pair alone was expected to give about 0.23% (one sigma). With seed 2 the point shifted down lay outside the ramp. An offset near 0.5% of vdd (one sigma) is comparable to the margin left by the corrector's own balance point (0.7% at tt and 0.4% at ss_hot, doc/failures/duty-corrector-settling.rst), so the monitor will fail some good parts. A larger preamplifier pair, more preamplifier gain ahead of the clocked pair, or a reference taken from the integrator's balance point is the next step. None has been tried.
