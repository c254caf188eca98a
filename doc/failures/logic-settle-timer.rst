Band-settle wait cut by its timer
=================================

What was seen
-------------

pll_ctrl counted every wait on one 11-bit timer, loaded through a cast to that width. The band-settle wait of 204 cycles fitted, but the ring's new 1 Mohm, 8 pF replica filter gives a band-step time constant of about 8 us, and five of them are 3125 cycles. The cast keeps the low 11 bits, 1077 cycles or 1.7 time constants, and nothing warned of it. A band trial would then be counted about 3% away from its settled frequency, enough to end the search two bands off (design review, row V2). After reset the ring also ran with almost no current for the 72 to 88 us that the bias filters take to charge (bias bench, ring_settle_us), so the first mode check saw a still ring and spent a retry.

Cause
-----

The timer width was a fixed number, independent of the parameters it was loaded from.

Fix
---

Each wait is now a parameter in ns (BIAS_SETTLE_NS, BAND_TAU_NS, DUTY_SETTLE_NS) or in cycles, converted to cycles rounded up, and every timer takes its width from the longest value loaded into it. Elaboration checks stop a build in which a parameter does not fit a fixed field (the 8-bit window register, the 2-bit retry count, the 3-bit lock-window count, the 14-bit counters) or a timer. Icarus and the read_slang front end of yosys both stop on them (tests/test_rtl_elaboration.py). A bias wait of 90 us now runs once from reset, and a retry holds the ring off for 4 cycles only. The logic testbench checks that every count after a band change starts at least five 10 us time constants later, that the first start waits for the bias, and that a retry stops the ring for 4 to 8 cycles.
