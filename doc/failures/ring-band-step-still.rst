Band step on a still ring
=========================

The ring testbench takes the band-step time constant on the ring deck with ring_en low from its operating point onwards, so the ring stands still and the simulator can take long steps. Band 16 steps to band 48 at 4 us, the record runs to 84 us in at most 2000 steps of the longest length, and the time constant is the larger of those of the ring's supply current and of vload. The record follows the expected time constant of 8 us (the vload filter, 1 Mohm of rhigh and 8 pF) and must settle within 2% over its last tenth, so it allows time constants up to about 19 us.

What was seen
-------------

The first form of the run kept both out_buffers with their lane loads. At tt it took 0.3 us of simulated time in 50 CPU-seconds at about 1 ns a step, so 84 us would have taken hours (scratch runs build/ringwork/s1_tt, stopped, and build/ringwork/bs_probe). With the ring still, i_n and q_n toggled between the rails every 15 to 30 ns, while the dividers and every ring node stood still.

Cause
-----

The out_buffer is ac-coupled into a self-biased CMOS chain. With a still input its chain relaxes, and each of its edges forces short time steps.

Fix
---

In the band-step run each tap of I and Q drives a copy of the first stage of its out_buffer (reference, tail, input pair and collector loads) on the same bias pin. The buffers' later stages do not load the taps. The run then takes about 70 CPU-seconds at tt. The relaxation of the out_buffer with a still ring is left to its own block and testbench.
