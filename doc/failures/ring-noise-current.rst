Ring noise and stage current
============================

The ring's own nodes are near the collector shot-noise limit of their tails, so their share of the jitter falls only with more current at the same swing. Every stage therefore runs at twice the current of the first loop at equal node voltages: twice the tail units (46 and 2 a stage, 16.6 uA a unit at band 24), switching pairs of Nx = 2, loads of twice the width (PMOS 12/0.13 um, rppd 0.7 kohm), delay capacitors of 180 fF, steering pairs and cascodes of twice the width and a steering degeneration of 35 kohm, which holds Kvco/f with the node followers' load. The start kick is doubled with the stage, so stage 0 is held as far apart as before. The pump copy keeps its three tail units, so the pump current stays at the first loop's level while its ratio to the band current halves. The replica and the taps are unchanged, because they set and carry the swing at their own current.

The replica's vload filter is 1 Mohm of rhigh and 8 pF (about 20 kHz) outside the replica loop, and the band dac's fold mirror (XPD, XPM) is 40/2 um, eight times the first area.

Results
-------

Ring testbench at the three corners after these changes, schematic with estimated wire (``signoff sim signoff/solidquad.toml ring --corner C -j 2 --out build/ringwork/s4_C``), against the clean-clone run of 2026-12-21 at 2464a0c, which had neither the node followers nor these changes:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - tt at 2464a0c
   * - fmin_ghz
     - 1.6143
     - 1.2318
     - 2.1437
     - 1.591
   * - fmax_ghz
     - 4.1371
     - 2.8726
     - 5.3957
     - 4.042
   * - overlap_mhz
     - 42.34
     - 24.48
     - 75.19
     - 38.3
   * - kvco_mhz_v
     - 138.45
     - 88.14
     - 189.9
     -
   * - fine_range_pct
     - 2.588
     - 2.387
     - 2.954
     - 2.53
   * - band_step_pct
     - 2.556
     - 2.263
     - 2.539
     - 2.57
   * - swing_ratio
     - 0.7564
     - 0.7159
     - 0.7768
     - 0.746
   * - tail_min_v
     - 0.3700
     - 0.2972, missed
     - 0.3980
     - 0.372
   * - lv_max_v
     - 1.2168
     - 1.1599
     - 1.2737
     - 1.245
   * - drift_margin_mhz
     - 21.69
     - -25.22, missed
     - 0.57
     - 22.68
   * - ring_ma
     - 5.578
     - 7.999
     - 3.926
     - 3.50
   * - band_settle_ns
     - 9805
     - 10691
     - 7730
     - 426
   * - stop_swing_mv
     - 0.85
     - 5.22
     - 0.75
     -
   * - start_ns
     - 0.588
     - 0.572
     - 0.637
     -
   * - icp_ua
     - 51.61
     - 73.44
     - 36.69
     - 53.5

The lock band at tt is 20 (2.5062 GHz at vmid), at ss_hot 46 and at ff_cold 5. The ring draws 5.58 mA at tt's lock band against 3.50 mA, about 5.2 mW more, of which about 4 mW is the stages and the rest the node followers. The cell testbench gives gain_ratio 5099, 4174 and 7034 at tt, ss_hot and ff_cold with the node followers on every ring node of the stage and its drivers (``signoff sim signoff/solidquad.toml cell --corner C -j 1 --out build/ringwork/c4_C``).

What was seen
-------------

The node followers lowered every frequency by 3 to 4.5% (tt, fmax 3.908 against 4.042 GHz, scratch run build/ringwork/s3_tt with the stop switch, the vload filter and the fold mirror). At ss_hot that left fmax at 2.704 GHz, under the 2.835 GHz that the 5% margin of range_high asks, the drift margin at -55.9 MHz and the lowest steering tail at 0.2987 V (build/ringwork/s3_ss_hot). The delay capacitors of the doubled stage were set from two runs at tt, band 22 at vmid (10.0 and 10.6 um a side gave 2.9565 and 2.7174 GHz, scratch runs build/ringwork/p4_10.0 and p4_10.6), to put the frequencies back about 3.8% above those with the followers. A degeneration of 37 kohm gave Kvco/f 5% below the first loop's, and 35 kohm restores it (135 MHz/V at 2.588 GHz, build/ringwork/p4f_tt).

At ss_hot the fixed-code frequency falls by about 3% from -40 to 125 C, so the band kept at -40 C (43) reaches only 2.4748 GHz at 125 C, and the drift row is missed by 25 MHz. The steering tail at 1.0 V and -40 C sits at 0.2972 V, 3 mV under its row. The ring with the followers alone, before any change of this note, gives drift -21.2 MHz, fmax 2.7941 GHz and a steering tail of 0.3010 V at ss_hot (``signoff sim signoff/solidquad.toml ring --corner ss_hot -j 2 --out build/ringwork/head_ss_hot``, run on a copy of that commit), so the tail row is broken here and the drift row was already missed.

The fold mirror at 40/2 um needs a larger gate voltage than at 20/0.5 um, and at ss_hot it starves the top bands. With the doubled stages, band 63 at 1.8 V runs at 2.8736 GHz and 9.13 mA with the new fold mirror and at 2.9689 GHz and 9.46 mA with the former one (scratch runs build/ringwork/p4f_ss and p4old_ss). The fold mirror is the likely cause of the lower band and the lower tail at the cold end of the drift search.

Fold mirror and steering pair
-----------------------------

Three fold mirrors were then run at ss_hot on the doubled ring with the mode chain's mid-level, and the steering pair was widened from 160 to 240 um, half again its width, to lift its vctrl-side source. Ring testbench, schematic (``signoff sim signoff/solidquad.toml ring --corner C -j 2``, scratch runs in the folders named):

.. list-table::
   :header-rows: 1

   * - variant
     - corner
     - fmax_ghz
     - drift_margin_mhz
     - tail_min_v
   * - fold mirror 80/2 um (build/wt/rv1/build/v_ss_hot)
     - ss_hot
     - 2.9261
     - 3.83
     - 0.2986, missed
   * - fold mirror 20/0.5 um (build/wt/rv2/build/v_ss_hot)
     - ss_hot
     - 2.9667
     - 18.77
     - 0.2983, missed
   * - 80/2 um and the rhigh share of vswing's resistor up from 5.5 to about 10% (build/wt/rv3/build/v_ss_hot)
     - ss_hot
     - 2.8306, under the 5% margin
     - 25.34
     - 0.2959, missed
   * - 80/2 um, steering pair 240 um (build/wt/rv1w/build/w_C)
     - tt, ss_hot, ff_cold
     - 4.1188, 2.9251, 5.3384
     - -7.16 (missed), 8.41, 4.87
     - 0.3817, 0.3072, 0.4073
   * - 20/0.5 um, steering pair 240 um (build/wt/rv2w/build/w_C)
     - tt, ss_hot, ff_cold
     - 4.1757, 2.9659, 5.4328
     - 0.34, 23.36, 21.10
     - 0.3810, 0.3076, 0.4063

The fold mirror at 2 um moves the drift at tt as well as the top bands at ss_hot, so it stays at 20/0.5 um, and the bias and dac share of the jitter keeps the former mirror's noise. The ring that stands is the last row.

Jitter
------

Attempts at the jitter limit with these changes, model bench at tt (estimate from the model, schematic):

.. list-table::
   :header-rows: 1

   * - attempt
     - run
     - result
   * - 1
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/ringwork/model_tt``, schematic, the loop filter of the first loop (34 k, 28 pF, 0.7 pF)
     - jitter_ps 5.21, missed (ring nodes 4.55, replica 1.91, bias and dac 1.61, pump 0.31, filter 0.16, pfd, divider and reference floors 0.09 each). Lock band 20 at vctrl 1.354 V, Kvco 137.2 MHz/V (126.8 and 140.1 at the window ends), Icp 54.67 uA on a copy of 51.50 uA, Icp Kvco 7.50 mA MHz/V against 7.46 (+0.5%), bandwidth 3.25 MHz, peaking 0.53 dB

Against the first loop's 13.65 ps (clean-clone run at 2464a0c) the replica fell from 11.10 to 1.91 ps with the 20 kHz vload filter, the bias and dac from 4.78 to 1.61 ps with the 2 um fold mirror and the vload filter together (the filter also stops vswing's noise and the replica's following of vbn above 20 kHz, and the two shares were not separated), and the ring's nodes from 6.35 to 4.55 ps with twice the stage current. The ring's share is near what the current ratio alone gives (6.35 ps over the square root of 2 is 4.49 ps). The rest of the plan's budget for the ring nodes (4.0 ps) comes from the wider loop, which the model bench of this run does not yet have, so the figure is an estimate of the ring with the first loop's filter.
