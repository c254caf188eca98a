Fine range four times too wide
==============================

With 4 of the 30 tail units of each stage in the steering pair, the scratch run at tt (band 27) gave 2.15, 2.38 and 2.68 GHz at vctrl 1.0, 1.4 and 1.8 V, a Kvco near 660 MHz/V and a fine range of 22 %.
The frequency follows the auxiliary share of the tail current steeply (about 2 % of f for 1 % of the current moved), so a small steered share is enough.
The steered share was cut to 1 unit of 28 with the steering devices narrowed in proportion, and the same run then gave 2.29 to 2.43 GHz, 172 MHz/V and 6 %.
