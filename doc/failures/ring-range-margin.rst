Range margin at ss_hot below 5%
===============================

The range rows must hold on the extracted ring, so range_low and range_high keep at least 5% of margin at every corner on the schematic with estimated wire. The margin is the distance of fmin_ghz below 2.30 GHz or of fmax_ghz above 2.70 GHz, in % of the limit, and the ring bench prints both (range_low_margin_pct, range_high_margin_pct).

What was seen
-------------

In the clean-clone CI run of 2026-12-21 (ring bench, schematic) range_high kept 4.83% at ss_hot (fmax_ghz 2.830 against the 2.835 GHz that 5% asks for), and range_low kept 7.08% at ff_cold (fmin_ghz 2.137). The ring before its filtered load bias kept 5.08% at ss_hot (build/ringbench/final_ss_hot).

Cause
-----

The filtered load bias cost about 0.25% at the top of ss_hot. The DAC reference sets one unit current for every band, so its width moves both ends of the range at once, while ff_cold's end has more room than ss_hot's.

Every attempt was run with ``signoff sim signoff/solidquad.toml ring --corner C -j 1 --out build/ringcross/RUN`` and the same command for the cell bench, on the schematic with estimated wire. CI marks the clean-clone CI run.

Attempt 1, DAC reference at 0.316 um
------------------------------------

The reference diode XREF was narrowed from 0.318 to 0.316 um (20 fingers), which raises every leg unit and the base by 0.63%.

=====================  =======  ========  =======  =========  =======  ==========
Figure                 CI tt    tt        CI       ss_hot     CI       ff_cold
                                (r1_tt)   ss_hot   (r1)       ff_cold  (r1_ff_cold)
=====================  =======  ========  =======  =========  =======  ==========
fmin_ghz               1.593    1.6016    1.207    1.2126     2.137    2.147
fmax_ghz               4.025    4.0425    2.830    2.8394     5.299    5.3195
range_low_margin_pct   30.7     30.36     47.5     47.28      7.08     6.65
range_high_margin_pct  49.1     49.72     4.83     5.16       96.3     97.02
overlap_mhz            43.1     42.25     26.7     26.33      67.0     67.41
swing_ratio            0.746    0.7462    0.706    0.7057     0.762    0.7625
lv_max_v               1.245    1.2448    1.192    1.1923     1.300    1.3004
tail_min_v             0.372    0.3717    0.303    0.3026     0.399    0.3991
drift_margin_mhz       27.3     16.88     -13.0    -26.36     20.7     -22.14
cell gain_ratio        4271     4300      3532     3517       5827     5795
=====================  =======  ========  =======  =========  =======  ==========

The cell bench ran as build/ringcross/c1_tt, c1_ss_hot and c1_ff_cold.

At ss_hot, band 63 and 1.8 V, frequency rose by only 0.33%, since the top bands there follow the tail current with an exponent near 0.5. Both range margins reached 5%, and swing, lv_max, steering_tail, band_overlap and mode_ratio held. The attempt was not kept, because the drift margin fell below zero at ff_cold and moved from -13.0 to -26.4 MHz at ss_hot.

Both are the quantization of band search. At ff_cold and -40 C band 5 now runs 2.4810 GHz at vmid (0.76% low) and band 6 2.5357 GHz (1.43% high), so search keeps band 5, which reaches only 2.4779 GHz at 125 C. Before the trim band 6 was the nearer. At ss_hot search now keeps band 45 at -40 C instead of band 46. The fine range did not change (2.29% at ss_hot, 2.87% at ff_cold). A shift of about 0.2% at the bands near 2.5 GHz is enough to change the kept band, so a trim must leave those bands where they are at tt and ff_cold.

Attempt 2, top leg over its weight
----------------------------------

The band 5 leg XL5 (32 units) was widened from 0.300 to 0.306 um, so it carries 2% over its binary weight. Bands 32 to 63 gain 0.64 units, up to 0.65% of the current at band 63, and bands 0 to 31 are unchanged, which leaves tt's and ff_cold's bands near 2.5 GHz where they were. The reference is back at 0.318 um.

=====================  =======  ========  =======  =========  =======  ==========
Figure                 CI tt    tt        CI       ss_hot     CI       ff_cold
                                (r2_tt)   ss_hot   (r2)       ff_cold  (r2_ff_cold)
=====================  =======  ========  =======  =========  =======  ==========
fmin_ghz               1.593    1.5926    1.207    1.2069     2.137    2.1371
fmax_ghz               4.025    4.043     2.830    2.8425     5.299    5.3203
range_low_margin_pct   30.7     30.75     47.5     47.53      7.08     7.08
range_high_margin_pct  49.1     49.74     4.83     5.28       96.3     97.05
overlap_mhz            43.1     38.53     26.7     21.37      67.0     67.01
swing_ratio            0.746    0.7460    0.706    0.7053     0.762    0.7624
lv_max_v               1.245    1.2448    1.192    1.1923     1.300    1.3004
tail_min_v             0.372    0.3717    0.303    0.3025     0.399    0.3991
drift_margin_mhz       27.3     27.28     -13.0    -21.95     20.7     20.66
cell gain_ratio        4271     4293      3532     3512       5827     5827
=====================  =======  ========  =======  =========  =======  ==========

The cell bench ran as build/ringcross/c2_tt, c2_ss_hot and c2_ff_cold.

Both range margins are now at least 5% at every corner (5.28% on fmax_ghz at ss_hot, 7.08% on fmin_ghz at ff_cold), and swing, lv_max, steering_tail, band_overlap, mode_ratio and the drift margins at tt and ff_cold hold with the figures they had. This change is kept.

The step from band 31 to band 32 grows from 1 to 1.64 units (1.95% of frequency at ss_hot against 2.3 to 2.6% between bands 0 and 1), so the overlap of that pair falls, to 21.4 MHz at ss_hot and 38.5 MHz at tt, and it is now the smallest overlap at both corners.

At ss_hot band search at -40 C keeps band 45 (2.4925 GHz at vmid, 0.30% low), as in attempt 1, and the drift margin moves from -13.0 to -22.0 MHz. ss_hot's drift row was missed before this change and is recorded in ring-temperature-drift.rst.

Other candidates
----------------

A smaller degeneration resistor widens the fine range and lifts fmax_ghz too, but about 0.2% of fmax_ghz needs some 20% more Kvco, on which the loop is set. Neither it nor a wider reach of every switched leg was simulated.
