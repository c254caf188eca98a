Ring testbench operating point with the bias and output buffer cells
====================================================================

With the bias cell and out_buffer in the ring testbench, the operating point at tt failed at some bands and control voltages ("timestep too small", NaN on every node, first reported on an npn13G2 of the bias core or of the stand-in).
The ring with the stand-in bias and estimated loads, and the ring with both dividers, converge at every band tried. Adding the out_buffer cells alone makes the same deck fail, and so does the bias cell alone.
A nodeset of the ring's balanced state (stage outputs, emitters, replica and DAC nodes) is part of the deck, which made the deck with the real bias converge at band 27 but not at every band and vctrl.
Until the cells converge together with the ring, the ring testbench runs from the Vbe/R stand-in bias and 30 fF estimated loads on ph0 and ph2.

The same search showed that the npn13G2 follower of the replica amplifier drew its base current from vswing, which the bias block feeds through 1 Mohm, and would have moved the swing by about 40 mV. The followers are now thick-oxide NMOS.

Bias cell, attempt 2
--------------------

With the PTAT references the bias cell was tried again inside the ring testbench, started from a nodeset of its own operating point (solved alone with every pin on a diode) and then also from a nodeset of every ring, divider and bias node of both operating points merged.
Every variant ended in NaN on every node at the initial time point, reported on the bias core's diode XQ1. The bias cell alone solves, the ring alone (with sources in place of the bias pins) solves, and the deck with the bias cell present but unconnected solves only when the bias nodeset is given.
With the bias driving any one of iref_ring, vmid or vswing the operating point fails.

The testbench now solves the bias cell alone at the corner and temperature of each run, with iref_ring on a copy of the ring's reference diode, and carries its iref_ring, iref_main0 and iref_mode0 currents and its vmid and vswing into the ring deck as sources. The temperature behaviour of the real references is kept, but the bias block's own filtering and noise are not part of the ring run.

The ring's new nodes (steering tails, pump copy) and the bench pins also need a nodeset, without which band 0 failed at tt even with the larger node shunt.

Attempt 3, merged starting state
--------------------------------

The testbench now holds the bias cell, both out_buffers with their lane loads (four sg13g2_inv_4 inputs and 50 fF of wire on every output, as the top cell and the loop bench connect them) and the first latch of each divider. Like the whole deck it has no operating point from scratch, so it starts from node voltages merged from three groups, each solved alone:

- the bias cell, every pin on a copy of its receiver's reference (diode and degeneration resistor) behind a current sense;
- the ring with its divider loads and the pump's reference diode, fed from the bias group's pin currents, vmid and vswing as sources, from the balanced nodeset of attempt 2;
- both out_buffers with their lane loads on the bias group's buffer currents, each tap driven apart through 300 ohm (one side at vcc, the other 0.3 V below), because the duty integrators have no operating point that Newton finds with balanced inputs.

The values are merged in that order, so the ring group's taps and reference pins win, and written as ``.ic`` lines to ring_start.sp beside the deck. The deck then solves its operating point with every node held at its starting value and runs the transient from there. The pins whose block is not in the deck (iref_main1, iref_main2, iref_mode1, iref_mode2, iref_detect) stay on the same reference copies, under the same node names, in the deck. The band-step deck (ring_step.sp) starts the same way from the bias group and its own group, with only iref_ring connected.

The first runs at ss_hot and ff_cold were repeated with 1 nS node shunts because the runner read "singular matrix" as a failure. The message came from gmin stepping on the way to a converged operating point, at the reference copies of the unused pins, whose nodes had no starting value under the names used then. Those nodes now carry the bias group's names, the deck accepts the gmin stepping messages, and a run fails instead when its transient does not reach the stop time. No run of the final set was repeated.

Cost
----

One 5.5 ns run at tt, band 20, two windows, with 6 ps longest steps, took this much ngspice CPU time:

============================================  ===========
Deck                                          CPU (s)
============================================  ===========
ring, bias as sources, 30 fF on I and Q       14
ring and bias cell, 30 fF on I and Q          24
ring, bias cell, out_buffers and lane loads   43
same with 8 ps longest steps                  32
============================================  ===========

The bench therefore runs only what its figures need: bands 0, 1, 31, 32, 62 and 63 at 1.0 and 1.8 V, the lock band at vmid and 0.1 V either side, the band search and cross runs of drift_margin_mhz, and the band step. Nine bands at nine control voltages cost 11 CPU-minutes on their own (677 s at tt), so the tuning curves are made by their own command from a finished ring run at tt::

    python3 benches/ring.py curves build/ringbench/final_tt/spec/ring/tt build/ringbench/curves_tt

which writes doc/tuning_curves.png (schematic, run build/ringbench/curves_tt from the corner of build/ringbench/final_tt).

Agreement with the whole deck
-----------------------------

The match command runs the loop bench's probe (the whole transistor deck, pump disabled, 16 ns from its own starting state at one band and vctrl) and the ring testbench at the mean vctrl that the probe held, and prints the larger difference as match_pct::

    python3 benches/ring.py match RUN_FOLDER build/ringbench/match_C BAND VCTRL...

RUN_FOLDER is a loop or model run of the corner, whose netlist holds every cell (runs build/ringbench/match_tt, match_ss_hot and match_ff_cold, schematic, each corner at the lock band of the loop bench's clean-clone run):

========  ====  ==========  ======================  ======================  ==========
Corner    band  vctrl (V)   whole deck (GHz)        ring testbench (GHz)    difference
========  ====  ==========  ======================  ======================  ==========
tt        20    1.4876      2.47566                 2.47675                 +0.044%
tt        20    1.6021      2.48995                 2.49082                 +0.035%
tt        20    1.7819      2.51226                 2.51308                 +0.033%
ss_hot    47    1.3667      2.47904                 2.47743                 -0.065%
ss_hot    47    1.6659      2.50329                 2.50157                 -0.069%
ff_cold   5     1.4226      2.47435                 2.47562                 +0.051%
ff_cold   5     1.7228      2.52681                 2.52811                 +0.051%
========  ====  ==========  ======================  ======================  ==========

At tt the two decks put 2.5 GHz in band 20 at 1.683 V (whole deck) and 1.676 V (ring testbench), against 1.535 V from the earlier ring testbench. The probe's mean vctrl lies 1 to 3 mV below the lowest vctrl it printed over the same periods, so the testbench ran up to 3 mV low, which is worth at most 0.02% at these gains.

Results
-------

Command: ``signoff sim signoff/solidquad.toml ring --corner C -j 1 --out build/ringbench/final_C``, schematic with estimated wire, bias cell and out_buffer loads. The earlier figures, with the bias cell solved alone and 30 fF on I and Q, are those of ring-steering-pair.rst (runs build/osc/final_*).

=====================  ==================  ==================  ==================
Figure                 tt (earlier)        ss_hot (earlier)    ff_cold (earlier)
=====================  ==================  ==================  ==================
fmin_ghz               1.5939 (1.6035)     1.2073 (1.2162)     2.1389 (2.1507)
fmax_ghz               4.0342 (4.063)      2.8372 (2.8586)     5.3143 (5.3553)
range_low_margin_pct   30.70               47.51               7.00
range_high_margin_pct  49.42               5.08                96.83
overlap_mhz            45.09 (49.33)       27.93 (29.70)       73.56 (76.88)
kvco_mhz_v             123.1 (139.1)       84.47 (86.45)       184.8 (200.9)
fine_range_pct         2.657 (2.662)       2.419 (2.414)       3.049 (3.063)
band_step_pct          2.596 (2.573)       2.332 (2.871)       2.557 (2.555)
lv_max_v               1.2448 (1.249)      1.1923 (1.1924)     1.3004 (1.3045)
vce_max_v              1.4516 (1.4513)     1.4626 (1.4615)     1.4414 (1.4408)
ring_ma                3.298 (3.244)       4.760 (4.712)       2.302 (2.302)
drift_margin_mhz       23.73 (35.44)       -6.95 (-6.73)       -26.41 (-6.51)
swing_ratio            0.7432 (0.7393)     0.7031 (0.7011)     0.7585 (0.7553)
tail_min_v             0.3720 (0.3719)     0.3030 (0.3037)     0.3993 (0.3993)
band_settle_ns         13.44 (13.36)       19.29 (19.16)       11.47 (11.36)
icp_ua                 53.57 (52.69)       76.53 (75.76)       37.84 (37.82)
lock band              21 (20)             48 (47)             5 (5)
ngspice CPU (s)        535 (503)           458 (547)           362 (478)
=====================  ==================  ==================  ==================

The range margins are how far fmin_ghz lies below 2.30 GHz and fmax_ghz above 2.70 GHz, in percent of the limit. Both hold at least 5% at every corner on the schematic, the smallest being range_high at ss_hot (5.08%) and range_low at ff_cold (7.00%). They have still to be measured on the extracted ring.

The real loads lower the frequency by 0.5 to 0.8% at a fixed band and control voltage. kvco_mhz_v and band_step_pct also move with the new windows (ring-bench-settling.rst) and with the lock band, which is now found from a fit over all swept bands, and these causes were not separated. The earlier band_step_pct of 2.87% at ss_hot most likely came from band 1 at 1.8 V, which the earlier sweep measured 0.4 ns after a step of 0.8 V, while band 0 came from a run in steps of 0.1 V. The drift figure is discussed in ring-temperature-drift.rst.
