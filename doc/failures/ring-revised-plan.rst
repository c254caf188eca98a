Ring to the revised plan, first round
=====================================

This note records the first round that built the revised plan's ring (node followers and the mode chain on them, the ring stop, the 20 kHz replica filter, the fold mirror at 2 um and twice the stage current) and why it did not go into the netlists then. The second round put it in with 188 fF delay capacitors, the pump testbench read after the enable has settled and fb buffered ahead of the pfd (doc/failures/ring-noise-current.rst, pump-offset-wider-loop.rst, loop-static-offset-fb-edge.rst). Every figure is from the schematic with estimated wire.

Node followers and the mode chain
---------------------------------

An emitter follower (npn13G2, four tail units through an hv cascode) on every ring node, the one on s3p feeding a first mode latch without input followers (cml_div2_direct) against a follower of a half-current stage replica, made the mode chain count a common-mode ring at every corner run, while the main chain stopped or self-oscillated. Divider testbench (``signoff sim signoff/solidquad.toml divider --corner C -j 1``, scratch runs build/modework/div_C and, for ss_cold, ``signoff sim benches/crossings.toml divider``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - count, mode_count (differential ring)
     - 16, 16
     - 16, 16
     - 16, 16
     - 16, 16
   * - cm_count_main, cm_count_mode
     - 46, 16
     - 0, 16
     - 0, 16
     - 0, 16
   * - edges in an 8-cycle window, main and mode (common mode)
     - 3, 8
     - 0, 8
     - 1, 8
     - 0, 8
   * - mode edges in the window, still ring
     - 0
     - 0
     - 0
     - 0
   * - lowest Vce of the first mode latch's tail (V)
     - 0.669
     - 0.710
     - 0.693
     - 0.429

The followers' load lowered every ring frequency by 3 to 4.5%. On the first loop's ring at ss_hot that gave a drift margin of -21.2 MHz and fmax 2.794 GHz, under the 5% margin of range_high (ring testbench, scratch run build/ringwork/head_ss_hot), so the drift row fails with the followers alone. The divider testbench with its common-mode and still-ring windows also took 13 to 18 CPU-minutes a corner against its 5.

Ring stop, replica filter and stage current
-------------------------------------------

Stage 0's tail was switched off at its foot while ring_en is low (a 1000 um LV NMOS, identical always-on switches in the other stages). The ring then held still with 0.75 to 5.2 mV of residual stage swing and restarted to full swing 0.57 to 0.64 ns after ring_en rose. A first form that pulled stage 0's tail gates to ground dipped vbn by 3.7 mV at every release and read Kvco 34% low. With the vload filter at 1 Mohm of rhigh and 8 pF, the band-step time constant on the still ring is 9.81, 10.69 and 7.73 us at tt, ss_hot and ff_cold.

Every stage was then run at twice the current at equal node voltages: 46 and 2 tail units a stage, pairs of Nx = 2, loads of twice the width, delay capacitors of 180 fF, the degeneration at 35 kohm and the kick doubled, with the pump copy at its three units. The model testbench's jitter estimate at tt fell from 13.65 to 5.21 ps (ring nodes 4.55, replica 1.91, bias and dac 1.61, pump 0.31, filter 0.16 ps), with the first loop's filter and a fold mirror of 40/2 um (``signoff sim signoff/solidquad.toml model --corner tt -j 1``, scratch run build/ringwork/model_tt, estimate from the model).

That fold mirror starved the top bands at ss_hot (band 63 at 1.8 V, 2.874 against 2.969 GHz) and the ring missed drift (-25.2 MHz) and steering_tail (0.297 V) there. The rounds that followed, at ss_hot first (ring testbench, scratch runs under build/wt/rv*):

.. list-table::
   :header-rows: 1

   * - variant
     - fmax_ghz
     - drift_margin_mhz
     - tail_min_v
   * - fold mirror 80/2 um, ss_hot
     - 2.926
     - 3.83
     - 0.299, missed
   * - fold mirror 20/0.5 um, ss_hot
     - 2.967
     - 18.77
     - 0.298, missed
   * - 80/2 um with about 10% rhigh in vswing's resistor, ss_hot
     - 2.831, under the 5% margin
     - 25.34
     - 0.296, missed
   * - 80/2 um, steering pair 240 um, tt, ss_hot, ff_cold
     - 4.119, 2.925, 5.338
     - -7.16 (missed), 8.41, 4.87
     - 0.382, 0.307, 0.407
   * - 20/0.5 um, steering pair 240 um, tt, ss_hot, ff_cold
     - 4.176, 2.966, 5.433
     - 0.34, 23.36, 21.10
     - 0.381, 0.308, 0.406

The last ring meets every ring row, with a drift margin of only 0.34 MHz at tt and fmin 2.242 GHz at ff_cold, 2.5% under range_low's 2.30 GHz against the 5% margin that extraction needs. On it, with the wider loop's filter, the pump testbench's static offset at ss_hot was 11.46 ps against the project's 10 ps (scratch run build/wt/full/build/pump_ss_hot), because the charge slope fell to 61.7 uA on a copy of 72.7 uA (doc/failures/model-loop-bandwidth.rst). No loop testbench ran on this ring.

Next
----

The pump's offset at ss_hot must gain room first, since both the lower copy current of the doubled ring and a smaller C1 push it over 10 ps. Then the ring goes in with the followers and the mode chain together, its delay capacitors set for the range margin at ff_cold and the drift at tt, and the loop testbench runs at every corner before it replaces the first loop's ring.
