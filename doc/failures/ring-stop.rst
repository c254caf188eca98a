Stopping the ring with ring_en low
==================================

While ring_en is low the tail of stage 0 is switched off at its foot, and the start kick (XK0) pulls one load of stage 0 down. Stage 0 then holds a fixed differential state, the loop of four stages is open, and the ring stands still. When ring_en rises the ring starts from that state, so start-up is deterministic. Each tail's unit and steering-half sources meet at a foot node that a wide LV NMOS (ring_tail_switch) connects to ground. Stage 0's switch is driven by ring_en, and the three other stages carry identical switches with their gates at vdd, so every stage sees the same load and the same drop.

The ring testbench prints the residual swing with ring_en low (stop_swing_mv, the largest peak-to-peak stage differential over the last 1.5 ns of a 4 ns hold at the lock band and vmid) and the time from ring_en rising to the first half cycle of stage 0 from which every later one reaches 0.9 of the final amplitude (start_ns). It takes the band-step time constant on the ring deck with ring_en low throughout (Band step on a still ring).

What was seen
-------------

The first switch opened the tail bias gates of stage 0 and pulled them to ground. The ring stopped (1.49 mV residual at tt, scratch run build/ringwork/s1_tt), but at every release the gates of stage 0 (about 0.6 pF) were charged from vbn, which dipped by 3.7 mV and recovered with a time constant of about 5 ns through the dac's diode. Every testbench that pulls ring_en low at the start of its transient saw the dip. In the ring testbench at tt the frequency windows at 1.3, 1.4 and 1.5 V fell inside the recovery, and Kvco at the lock band read 82.5 MHz/V against 125.5 MHz/V for the same ring without the switch (band 22, scratch runs build/ringwork/s2_tt and build/ringwork/p_head_tt). The pump copy read 52.5 against 54.4 uA, and the amplitude of stage 0 was still rising 7 ns after release.

Cause
-----

The unit gates hold most of their inversion charge at vbn, and vbn sees about 5 pF of gates and the 0.6 pF of XCB against the diode's small-signal resistance.

Fix
---

The switch sits in the foot of the tail, so the unit gates stay at vbn and only the small channel charge of the units is drawn back at release. A 200 um switch dropped about 2 mV at the stage current, which the replica and the dac do not see, and the stage swing fell from 0.761 to 0.745 of the replica's at tt (scratch run build/ringwork/p_foot_tt). At 1000 um the drop is under 1 mV at twice the present stage current, and frequency, Kvco, swing and the pump copy at band 22 lie within 0.2% of the ring without the switch (2.4949 GHz against 2.4954 GHz at vmid, 128.5 against 125.5 MHz/V, 0.759 against 0.761, 54.4 uA, scratch run build/ringwork/p_foot2_tt).

Results
-------

With the stage current doubled, the ring testbench (``signoff sim signoff/solidquad.toml ring --corner C -j 2 --out build/ringwork/s4_C``, schematic) gives:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - stop_swing_mv
     - 0.85
     - 5.22
     - 0.75
   * - start_ns
     - 0.588
     - 0.572
     - 0.637

No stage oscillates with ring_en low. The figure at ss_hot is the curvature of a still ring that is still settling 4 ns after ring_en falls, where the differential of stage 0 is only 85 mV and the later stages move by about 10 mV a nanosecond towards their held levels.
