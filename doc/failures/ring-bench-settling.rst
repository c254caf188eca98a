Frequency window after a vctrl step
===================================

The ring testbench steps vctrl through its values in one transient and takes the frequency of the differential ph0 over a window at each value. With 0.4 ns between a step and its window, the frequency after a step of 0.18 to 0.3 V was 0.2 to 0.3% away from that of a run held at the same vctrl from its start, which is as large as the agreement asked of the testbench and the whole deck.

What was seen
-------------

Per-cycle frequency of ph0 in scratch runs with the bias cell and out_buffer loads (schematic, 6 ps longest steps, runs build/ringbench/try2, try_ff and try_ff2):

==================================  ==============================================  ==================
Run                                 cycles after the step (GHz)                     held from start
==================================  ==============================================  ==================
tt, band 20, 1.7827 to 1.6 V        2.5959, 2.4546, 2.4716, 2.4881, 2.4911, 2.4910  not run
ff_cold, band 5, 1.4226 to 1.7228   2.4398, 2.5701, 2.5370, 2.5335, 2.5327, 2.5333  2.5297 (mean)
==================================  ==============================================  ==================

The frequency overshoots by up to 2% for the first cycle and settles over about 1.2 ns. At ff_cold the window after the step read 2.5363 GHz against 2.5296 GHz held (0.27%), and at tt 2.4854 GHz against about 2.491 GHz (0.2%). A run held from its start still creeps by about 0.05% between 1 and 3 ns after the kick. The cause of the overshoot was not looked into.

Fix
---

The first window starts 1.4 ns after the start, every later window 1.2 ns after its step, and each window is 1.3 ns long, which holds three half periods at 1.15 GHz. The lock-band searches of the testbench probe one control voltage a run and need no step.

The longest time step is 8 ps, the whole deck's. Against 6 ps it moved the frequency by -0.06% (tt, band 20, 2.5131 against 2.5146 GHz) and saved a quarter of the CPU time.
