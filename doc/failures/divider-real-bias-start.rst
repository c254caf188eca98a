Divider testbench start with the bias cell and ring taps
========================================================

The divider testbench now drives both chains from the ring's own ring_tap cells and ring_midlevel, biased through ring_dac and ring_replica from the bias cell, which also feeds the chains' reference pins. Each tap input takes a clock between vcc and the replica's low level (vcc - vswing) with 30 ps edges through 620 ohm, the resistance of a stage load at full current. The tail currents are those of band 28, near the lock band at tt.

No operating point of this deck was found from scratch, from a nodeset of the bias cell solved alone, or from a nodeset merged from three parts solved alone: the bias cell, the ring side fed from the bias solution, and the chains fed from both with their taps held. Every attempt ended at the npn13G2 thermal limit of the bias core ("trouble with xbias.xq1"). A start with the chains' supplies ramped from zero, and a start with ``uic``, failed the same way.

Two faults of the testbench itself made the chain part fail at first. Its deck kept the current source of the ring's reference pin with nothing on that pin, and with ``noopiter`` gmin stepping never recovered from the first failed Newton pass. With the pin's source left out and ``noopiter`` dropped, the chains converge by gmin stepping. Any ``.nodeset`` in a deck with a current source into a floating node made ngspice 45 crash with a segmentation fault.

The merged values now go in as ``.ic``, which holds every named node during the transient's operating point, and the operating point then converges by gmin stepping. SETTLE (2.5 ns) drops the edges while the chains leave the held state.

Results
-------

Schematic, from `signoff sim signoff/solidquad.toml divider --corner C -j 1` on this version.

=================  =======  =======  =======
figure             tt       ss_hot   ff_cold
=================  =======  =======  =======
fmin_ghz           1.2      1.2      1.2
fmax_ghz           4.5      4.5      4.5
count              16       16       16
mode_count         16       16       16
cm_count_main      0        0        0
cm_count_mode      10       0        5
divider_ma         1.953    1.458    2.393
ngspice CPU        401 s    436 s    452 s
=================  =======  =======  =======

fmin_ghz and fmax_ghz are the ends of the ladder (1.2 to 4.5 GHz), so both chains divide exactly by 16 over all of it. divider_ma includes the main chain's three reference currents.

With the taps driven in common mode, ph3p moves by about 65 mV about the mid-level at tt, once on each clock edge, while fb stops. Whether the mode chain counts that swing depends on the corner, and cm_count_mode is a marginal figure: two earlier tt runs of this deck gave 8 (the same deck with starting values 0.5 mV apart) and 10 (the common-mode point at 8 ps). At ss_hot both counts are 0, and the mode check then fails only because 0 lies outside the ring's range.

Every point costs about 15 s of CPU for its operating point (gmin stepping from the held values) besides its transient, and the testbench needs 6.5 to 7.5 CPU-minutes a corner, over the 5 minutes that the plan gives it. The first cut, with ideal references and tap drivers, needed 3.5 minutes at tt.
