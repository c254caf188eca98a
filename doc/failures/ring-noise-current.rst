Ring noise and stage current
============================

The ring's own nodes are near the collector shot-noise limit of their tails, so their share of the jitter falls only with more current at the same swing. Every stage therefore runs at twice the current of the first loop at equal node voltages: twice the tail units (46 and 2 a stage, 16.6 uA a unit at band 24), switching pairs of Nx = 2, loads of twice the width (PMOS 12/0.13 um, rppd 0.7 kohm), delay capacitors of 180 fF, steering pairs and cascodes of twice the width and a steering degeneration of 35 kohm, which holds Kvco/f with the node followers' load. The start kick is doubled with the stage, so stage 0 is held as far apart as before. The pump copy keeps its three tail units, so the pump current stays at the first loop's level while its ratio to the band current halves. The replica and the taps are unchanged, because they set and carry the swing at their own current.

The replica's vload filter is 1 Mohm of rhigh and 8 pF (about 20 kHz) outside the replica loop. The band dac runs at twice its first current with a fold mirror (XPD, XPM) of 240/2 um, as the last section describes.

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

The fold mirror at 2 um moved the drift at tt as well as the top bands at ss_hot, so this round kept it at 20/0.5 um, and the bias and dac share of the jitter kept the former mirror's noise. The last section finds the cause and replaces the mirror. The last row, with delay capacitors of 180 fF, is the ring that the next section starts from.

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

Range margin and drift
----------------------

The drift row is set by where 2.5 GHz falls inside a band. Band search at one temperature end keeps the band whose frequency at vmid lies nearest 2.5 GHz, and both bands when their distances differ by less than one count of the search (0.1%), so at that end 2.5 GHz lies within half a band step of vmid. At the other end the same code has drifted, and the row is the smaller distance from 2.5 GHz to the ends of that band's run from 1.0 to 1.8 V. Near the lock bands the fixed-code drift from -40 to 125 C is +1.2% at tt (falling by 0.12% a band), -0.64% at ss_hot band 42 (growing by 0.18% a band) and -1.1% at ff_cold. The fine range reaches -1.2 to +1.3% about vmid at 125 C and -1.9 to +2.1% at -40 C, while half a band step is 0.75% at tt, 0.5% at ss_hot and 1.15% at ff_cold. Half a step plus the drift exceeds the hot end's half range at every corner, so the margin is not held for every position of 2.5 GHz in a band. Against a common scale k of every frequency it is a sawtooth with the band step as its period (about 1.5% at tt, 1.0% at ss_hot and 2.3% at ff_cold), which rises by about 2.6 MHz for each 0.1% of k and falls by 15 to 30 MHz where the kept band changes. The delay capacitors set k, but the dac law and Kvco/f, which set the band step and the fine range, were kept.

A fit of the vmid frequencies of the runs of build/wt/rv2w/build/w_C (log frequency over log(30 + band) at each temperature end, with the drift linear in band and the fine range of each end held) placed the three sawtooths against k. Inside the k that the 5% range margins allow (fmin at most 2.185 GHz at ff_cold, fmax at least 2.835 GHz at ss_hot), no k gives 5 MHz at all three corners. The best windows are near k = 0.956, with ss_hot at about 4 MHz just below the point where band search at -40 C keeps band 45, and near k = 0.975, with about 3 MHz at tt and 10 MHz at ss_hot and ff_cold. The fit came within 2 MHz of the bench's drift at tt and ss_hot, but placed a band change at ff_cold near k = 0.974 that the ff_cold runs below do not show. Note that the capacitor's scale is not the same for every band (at tt 0.956 at band 0 and 0.961 at band 63 for 11.27 um), which the fit takes from the tt run.

The first tt run of the 11.27 um variant gave no figure, because the merge of main into the revised ring had dropped the node followers, ring_follower and the mode_in port from the ring and from the benches that place it, while ring_midlevel still used ring_follower. They were restored from the ring before the merge, which is the ring of the rv2w runs, and the runs below are on it.

Ring testbench, schematic with estimated wire (``signoff sim signoff/solidquad.toml ring --corner C -j 2 --out build/<run>_C`` in the branch's worktree, and build/wt/rv2w/build/w_C for 10.95 um):

.. list-table::
   :header-rows: 1

   * - XCL1, XCL2 (run)
     - corner
     - fmin_ghz
     - fmax_ghz
     - drift_margin_mhz
     - tail_min_v
     - swing_ratio
     - lock band
   * - 10.95 um, 180 fF (w_C)
     - tt, ss_hot, ff_cold
     - 1.6812, 1.2784, 2.2415 (2.5% of margin)
     - 4.1757, 2.9659, 5.4328
     - 0.34, 23.36, 21.10
     - 0.3810, 0.3076, 0.4063
     - 0.778, 0.732, 0.802
     - 18, 43, 4
   * - 11.27 um, 192 fF (k958_C)
     - tt, ss_hot
     - 1.6072, 1.2220
     - 4.0113, 2.8462
     - 12.22, -13.73 (missed)
     - 0.3798, 0.3043
     - 0.775, 0.729
     - 21, 47
   * - 11.14 by 11.13 um, 188 fF (k975_ff_cold)
     - ff_cold
     - 2.1855 (4.98% of margin)
     - 5.3126
     - 16.50
     - 0.4063
     - 0.800
     - 5
   * - 11.15 by 11.14 um, 188 fF (k974_C)
     - tt, ss_hot, ff_cold
     - 1.6355, 1.2439, 2.1825 (5.1% of margin)
     - 4.0741, 2.8923 (7.1% of margin), 5.3067
     - 5.71, 4.88, 13.16
     - 0.3809, 0.3056, 0.4063
     - 0.776, 0.731, 0.800
     - 20, 45, 5

At 11.27 um band search at -40 C keeps band 45 or 46 at ss_hot, since 2.5 GHz lies almost halfway between them (2.4867 and 2.5134 GHz), and band 45 at 125 C reaches only 2.4863 GHz. The scale near band 45 came out about 0.15% above the fit's aim, past the edge of the ss_hot window, so ff_cold was not run. At 11.14 by 11.13 um fmin at ff_cold was 2.1855 GHz, 0.5 MHz over the 2.185 GHz that 5% of margin allows, because the scale at band 0 came out 0.2% above the fit's. A run at 11.14 um a side was stopped at its start in favour of 11.15 by 11.14 um, the middle of the window between the fit's band changes at ss_hot and tt (about 0.9716 to 0.9762 of the 180 fF frequencies near the lock bands), where the ff_cold run had shown no band change.

The ring that stands has XCL1 and XCL2 at 11.15 by 11.14 um (188 fF), the last row. It meets every ring row at the three corners, with both range rows at 5% of margin or more (fmin 2.1825 GHz at ff_cold, fmax 2.8923 GHz at ss_hot). Its overlap is 26.2, 15.8 and 48.8 MHz, lv_max 1.2168, 1.1599 and 1.2737 V and band_settle 9803, 10689 and 7728 ns at tt, ss_hot and ff_cold, and Kvco is 115.0 MHz/V at tt against 112.7 at 180 fF. The drift margin is 5.71, 4.88 and 13.16 MHz, so ss_hot stays 0.12 MHz under 5 MHz. Band 44, kept at -40 C 0.04% above 2.5 GHz, runs to only 2.5049 GHz at 125 C there.

tt and ss_hot move against each other with k in this window (tt falls and ss_hot rises by about 2.6 MHz for each 0.1%), and they meet near 5.3 MHz at about 0.02% above this k, a change of about 3 nm in one side of the capacitors. 5 MHz at every corner with real room therefore cannot come from the delay capacitors alone. It needs a wider fine range at the hot end, a smaller band step or less fixed-code drift, and each of these moves the dac law or Kvco/f.

Fold mirror at 2 um
-------------------

The longer fold mirror did not starve the dac of headroom. It lost the gain that the 20/0.5 um mirror draws from channel-length modulation, because XPM's drain sits at vbn (0.31 to 0.49 V) while XPD's sits at dfold, one source-gate voltage under vcc, so XPM runs with 0.6 to 1.4 V more drain voltage. That gain is about 1 to 3% of the band current, largest at ff_cold (vcc 2.625 V) and at the low bands, smallest at ss_hot, and it falls by about 0.5% from -40 to 125 C. A 2 um mirror of any width gives up most of it, so every band runs slower and the fixed-code drift grows by about 0.5%, which moves the drift row at every corner. Only at 40/2 um was the headroom short as well (dfold 0.68 V and dsum 0.33 V at ss_hot and band 63, against 1.10 and 0.35 V for the 20/0.5 um mirror).

Band current of a tail unit on vbn against that of the 20/0.5 um mirror, dac and bias cell alone at the corner's models and supply, schematic (scratch runs build/fold/dc_C_T of ``build/fold/dc.py``):

.. list-table::
   :header-rows: 1

   * - fold mirror
     - tt band 20, -40 and 125 C
     - ss_hot band 44, -40 and 125 C
     - ff_cold band 5, -40 and 125 C
     - dfold at ss_hot, 125 C, band 63
   * - 20/0.5 um
     - 0, 0
     - 0, 0
     - 0, 0
     - 1.098 V
   * - 40/2 um
     -
     - -2.92% at 125 C
     -
     - 0.684 V
   * - 80/2 um
     - -2.37%, -2.13%
     - -1.62%, -1.65%
     - -3.15%, -2.67%
     - 1.009 V
   * - 160/2 um
     - -2.28%, -1.80%
     - -1.51%, -1.01%
     - -3.06%, -2.48%
     - 1.244 V

The noise of the unit current was then split by device (.noise of the same dac at tt, band 20, scratch runs build/fold/noise_tt_20 of ``build/fold/noise.py``). At 1 MHz, near the loop bandwidth where the bias share of the jitter is gathered, the 20/0.5 um mirror gives 0.55 pA/rtHz from each of XPD and XPM, the vbn diode XND 0.75, the reference diode XREF 0.60 and the bias cell's iref_ring 0.80, 1.52 pA/rtHz in all. The mirror's flicker falls with 2 um, but its thermal noise does not, and at 1 MHz the 160/2 um mirror takes the dac's part (all but iref_ring) only from 1.29 to 1.22 pA/rtHz. Every one of these sources is set by the current of the chain at a given overdrive, so the chain now runs at twice its current with every mirror ratio kept.

Band dac at twice its current
-----------------------------

The bias cell's iref_ring has 22 units (100 uA at tt), XREF has 40 fingers, every dac leg and band switch twice its multiplier or width, the cascode XDC 40 um and the vbn diode XND 16 tail units. The fold mirror is 240/2 um (ng=48), which holds dfold 0.05 V above that of the 20/0.5 um mirror at ss_hot and band 63 (1.156 V, dsum 0.349 V). XPM is 241 um, 0.4% wider than XPD, which restores the scale of the former mirror at the lock bands. The 0.4% was chosen from the dc runs and the clean-clone ring runs at 5ccfe4c: every frequency of the kept bands was scaled by the band current ratio to the power 0.88 (the frequency step over the current step of one code near the lock bands), band search was repeated at both temperature ends on these frequencies, and the drift row was taken from the fine ranges of those runs. This predicted 4.9, 5.9 and 17.9 MHz at tt, ss_hot and ff_cold, with every ratio from 0.35 to 0.45% keeping all three above 1.7 MHz for powers from 0.80 to 0.95.

The band current against the former ring at the lock bands is -1.96% and -1.60% at tt (band 21, -40 and 125 C), -1.21% and -0.92% at ss_hot (band 44) and -2.77% and -2.26% at ff_cold (band 5), and -2.95% at ff_cold band 0 and -0.73% at ss_hot band 63 (scratch runs build/fold/final_C_T of ``build/fold/final.py``, schematic). The dac and its fold mirror carry twice their current, about 0.26 mA more from vcc at tt's lock band (twice the 131 uA of band 21), and iref_ring 50 uA more.

The 22 units of XM20 double the gate area on the ring reference's filter node, which lowers the filter's corner from 11.9 to 9.5 kHz at ss_hot and lengthens the bias bench's ring_settle_us from 87.9 to 107.4 us (106.4 us at tt), over pll_ctrl's BIAS_SETTLE_NS of 90 us (``signoff sim signoff/solidquad.toml bias --corner C -j 1``, folders build/headcopy/build/h_bias_ss_hot on a copy of f48008a and build/runs/a1_bias_C, schematic). This is still open.

With the filter resistor XR9 at 0.75 Mohm, ring_settle_us was 81.3, 82.2 and 69.8 us and the corner 13.2, 12.8 and 15.8 kHz at tt, ss_hot and ff_cold (build/runs/a2_bias_C), and the ring testbench gave every figure unchanged at tt and ss_hot (build/runs/a2_ring_tt, a2_ring_ss_hot). At ff_cold, however, the transient of band 63 stopped at 0.214 ns, as ring_en releases the ring, with a time step too small in the mode divider's transistor xmode.xqs6 (build/runs/a2_ring_ff_cold), so the bench gave no figure. The same deck from the same starting state runs to its end with 1 Mohm, and also with 0.8 and 0.9 Mohm (scratch runs build/fold/xr9_294 and xr9_330, that deck alone), so the stop is a numerical hazard of the mode divider at the ring's start and not a property of the bias. XR9 stays at 1 Mohm until a value has run through the ring testbench at every corner, or until BIAS_SETTLE_NS is raised to cover 107.4 us.

Ring testbench, schematic with estimated wire (``signoff sim signoff/solidquad.toml ring --corner C -j 1 --out build/runs/a1_ring_C``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - clean-clone run at 5ccfe4c
   * - fmin_ghz (range_low margin)
     - 1.5991
     - 1.2227
     - 2.1172 (7.9%)
     - 1.6355, 1.2439, 2.1825 (5.1%)
   * - fmax_ghz (range_high margin)
     - 4.0326
     - 2.8728 (6.4%)
     - 5.2318
     - 4.0741, 2.8923 (7.1%), 5.3067
   * - overlap_mhz
     - 26.81
     - 15.47
     - 48.17
     - 26.17, 15.82, 48.82
   * - drift_margin_mhz
     - 5.35
     - 4.50
     - 7.19
     - 5.71, 4.88, 13.16
   * - swing_ratio
     - 0.7749
     - 0.7302
     - 0.7986
     - 0.776, 0.731, 0.800
   * - tail_min_v
     - 0.3814
     - 0.3057
     - 0.4071
     - 0.3809, 0.3056, 0.4063
   * - lv_max_v
     - 1.2168
     - 1.1599
     - 1.2737
     - 1.2168, 1.1599, 1.2737
   * - band_settle_ns
     - 9803
     - 10689
     - 7729
     - 9803, 10689, 7728
   * - band_step_pct
     - 2.538
     - 2.320
     - 2.538
     - 2.542, 2.326, 2.483
   * - kvco_mhz_v
     - 113.1
     - 75.9
     - 153.5
     - 115.0, 79.8, 153.0
   * - icp_ua
     - 52.68
     - 74.93
     - 37.65
     - 52.8, 75.0, 37.9
   * - ring_ma
     - 6.020
     - 8.654
     - 4.245
     - 5.761, 8.250, 4.094
   * - lock band
     - 21
     - 46
     - 6
     - 20, 45, 5

Every ring row is met at the three corners. The lock bands are one code higher, because the band current is 1 to 3% lower, and ring_ma at the lock band rises by 0.15 to 0.40 mA with the dac's own added current. The drift row came out 0.4 to 1.4 MHz under the prediction at tt and ss_hot, and 10.7 MHz under it at ff_cold, where band search at 125 C keeps band 6 or band 7 and band 7 at -40 C starts 7.2 MHz under 2.5 GHz.

The cell testbench gives gain_ratio 3373, 2683 and 4674 at tt, ss_hot and ff_cold against 3367, 2662 and 4637 in the clean-clone run (``signoff sim signoff/solidquad.toml cell --corner C -j 1 --out build/runs/a1_cell_C``, schematic).

The model bench at tt (``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/runs/a1_model_tt``, estimate from the model, schematic) gives the bias and dac share of the jitter as 1.04 ps (1.035) against 1.30 ps in the clean-clone run. By source it is dac 0.63 ps (0.89), iref 0.52 ps (0.71), vmid 0.56 ps (0.56) and vswing 0.31 ps (0.30). The whole estimate is 4.36 ps against 4.42 ps, with the ring nodes at 4.00 ps and the replica at 1.31 ps. The lock point is band 21 at 1.392 V, Kvco 120.4 MHz/V, Icp 52.67 uA, bandwidth 4.09 MHz and peaking 0.57 dB. With XR9 at 0.75 Mohm (build/runs/a2_model_tt) the share was 1.044 ps, iref 0.54 ps, since the filter's higher corner lets a little more of the core's noise through.

The dac and iref shares fell by about the square root of two, as the doubled current gives, and vmid now sets the largest part of the bias share. A share of about 1 ps or less from here needs vmid's noise at the steering pair and the cascode gates to fall, which is outside the dac.

The copy of the ring's reference that the bias cell's operating point is solved against in the noise decks, and wherever the bias cell is solved alone (the iref_ring receiver in the loaded ring's deck code), still has XREF's former 20 fingers. It holds the pin 0.18 to 0.27 V higher than the ring's own reference, which lowers iref_ring by 0.05, 0.14 and 0.03% at tt, ss_hot and ff_cold (bias cell alone on both references, scratch runs build/fold/copy), so the copy should follow XREF to 40 fingers.
