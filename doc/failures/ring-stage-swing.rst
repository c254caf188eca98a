Ring stages do not switch fully
===============================

The ring testbench prints swing_ratio, the smallest differential amplitude of a ring stage (half the peak-to-peak of outp - outn) over the replica's swing (vcc minus the replica node), taken over every band and control voltage run.
A stage that switches its whole tail current reaches 1.0. The specification's row swing asks for at least 0.7 at every corner.

What was seen
-------------

With the first-cut stage (180 fF delay capacitors, 16 main, 8 auxiliary and 4 steered tail units, PMOS loads alone) the stages reached 0.31 of a 360 mV replica swing at tt, band 24.
The outputs swung between 2.30 and 2.47 V around a 2.39 V mid-level, so the tail current switched fully but the load node never settled.

Cause
-----

The frequency of the ring times the load time constant RC does not depend on the tail current or the delay capacitor, because RC = C vswing / I while f goes as I / (C vswing).
Smaller delay capacitors only raised the frequency (24 fF gave 6.5 GHz at the same ratio of 0.50).
What sets the ratio is the share of feed-forward current, which lets the ring run far above its load pole, and the PMOS triode load, whose resistance rises over the swing.
A larger swing made it worse (0.52 at 427 mV against 0.56 at 360 mV), a smaller one better (0.69 at 308 mV).

Attempts
--------

Scratch runs with the testbench's own simulate() on copies of the cells (build/osc/var), schematic, tt unless stated, vctrl = 1.4 V:

=========================================================  ======  =========  ===========
Variant                                                     band    GHz        swing_ratio
=========================================================  ======  =========  ===========
first-cut shares, new steering pair, 180 fF                 24      2.57       0.315
21 main, 3 auxiliary units, 100 fF, replica at 25 units      24      2.62       0.570
23 main, 1 auxiliary unit, 81 fF                             21      2.13       0.656
as above, no fixed auxiliary share                           21      1.97       0.689
23 main, 1 auxiliary, 1.2 kohm rppd beside each load         21      1.86       0.767
23 main, 1 auxiliary, 2.0 kohm rppd beside each load         21      2.87       0.749
same, ss_hot, band 63                                        63      2.79       0.682
same with 4 um loads (replica and taps scaled), ss_hot       63      2.76       0.699
same with 6 um loads and a 308 mV swing at tt, ss_hot        63      2.57       0.697
1.6 kohm, 308 mV swing at tt, ss_hot                         63      2.78       0.705
1.4 kohm, 290 mV swing at tt, 89 fF, ss_hot (the design)     63      2.81       0.717
same, ff_cold, band 0                                         0       2.18       0.820
=========================================================  ======  =========  ===========

The 1.2 kohm resistor gave 0.72 to 0.79 at every corner end but left the swing unregulated in the lowest bands (360 mV against 475 mV at ss_hot, band 0), where the resistor alone drops less than the replica asks for, and the replica amplifier's npn13G2 then saw 1.99 V collector to emitter.
The resistor must stay above the load that band 0 needs (about 1.3 kohm at every corner, because the load follows the swing resistor over the PTAT resistor), so that the PMOS still conducts and the replica regulates.
At ss_hot the top bands were the last to miss. There the swing is largest (PTAT, 475 mV at 125 C for 360 mV at tt), which drives the collector-base junction of the on transistor toward forward bias, and the resistor carries the smallest share of the current.
A smaller swing (290 mV at tt, 383 mV at ss_hot) with a 1.4 kohm resistor brought ss_hot, band 63 to 0.708 at vctrl = 1.8 V.

Design
------

Each stage has 23 main and 1 auxiliary tail units with the steering pair's two half units, 89 fF delay capacitors, and a 1.4 kohm rppd beside each PMOS load. The replica, the taps and the mid-level carry the same resistor at their own scale. The swing is 290 mV at tt.
The figures of the three corners are in the table of ring-steering-pair.rst.
