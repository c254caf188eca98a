Self-test path through lock
===========================

What was seen
-------------

The self-test was a normal start under band override. A passed mode check still went on to lock, which needs the pump and a 1024-cycle window, and the monitor came only after lock, so the selftest deck, which has no pump, could not reach the monitor in less than about 370 us of ring time (design review, row V3).

Cause
-----

Band override skipped the band search only. Lock, trim and the bias wait stayed in the path.

Fix
---

ctrl bit 4 starts a self-test under the forced band and trim codes. It holds the ring off for 4 cycles, starts it with the mode divider on, runs the mode check and then the monitor's two counts, and stops there with no bias wait, no pump and no lock. It uses the same retry loop as a start, so a ring that stays in common mode is retried three times and reported as a fault with step 1. ctrl bit 4 reads high until the self-test ends. With an 8-cycle window a passed self-test ended 538 ns after its write (logic testbench, case self_test_good_ring, run build/logicwork/l3).
