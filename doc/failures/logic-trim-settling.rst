Trim decisions before the corrector settles
===========================================

What was seen
-------------

A step of qtrim moves the Q buffer's duty, and its duty corrector takes 65 to 105 ns to bring it back (duty bench, settle_ns). The trim search took a decision four cycles (51 ns) after each code change, and the monitor read the duty comparators five cycles after restoring the mean code, so both could read a corrector still moving (design review, row Q2). The logic testbench did not see it, because its model settled at once.

Cause
-----

The trial and the monitor's reads were timed for the detector alone.

Fix
---

After every trim change, and after the mean is restored, pll_ctrl waits DUTY_SETTLE_NS (160 ns, the worst corner's 104.5 ns with half again as margin) before the detector's own cycles. A trial is now 17 cycles and the monitor's reads 19. The testbench's model inverts the detector's and the Q duty comparator's answers until the corner's corrector settling time has passed after a trim change, and the testbench checks that every trim code is held for at least 12 cycles.

qtrim was widened to 6 bits (mid code 32) at the same time, so that the trim spans at least plus and minus 6.5 degrees at ff_cold (design review, row V5). The search runs six trials in each swap state.
