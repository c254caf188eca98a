Mode chain on a ring-node follower
==================================

The mode chain counts mode_in, the emitter follower on ring node s3p, against phmid. phmid is the output of ring_midlevel, a copy of a stage at half its current (the level at which the two sides of a stage cross) followed by a ring_follower of its own, so both inputs sit one Vbe below the ring's nodes with the same device and sink. The first mode latch is cml_div2_direct, a cml_div2 without its input followers, whose clock pair takes mode_in and phmid straight. Every ring node carries an identical follower, and ph3p and ph3n carry cml_div2_dummy, the input followers of a cml_div2, so that both taps that feed the dividers see the same load.

What was seen
-------------

The mode chain first counted ph3p, a differential tap, against the mid-level. A tap rejects common mode, so a common-mode ring moved ph3p by only about 65 mV and the divider testbench gave cm_count_main 0 and cm_count_mode 0 to 10 of 16 (Divider testbench start with the bias cell and ring taps, Results). A follower on s3p ahead of an unchanged cml_div2 would have put two Vbe drops ahead of the clock pair, whose tail then sits near 0.1 V at tt and below ground at -40 C and 2.375 V (Design review of the architecture, row V1).

Fix
---

The ring-node follower is now the only level shift of the mode path. The mid-level also moved from the middle of a tap's swing (0.6 of vswing below vcc) to the crossing level of a stage (0.39 of vswing at tt), which is where the two sides of a still, balanced ring sit. The divider testbench drives both chains through ring_tap, ring_follower and ring_midlevel on the real bias cell. Its ring nodes are pulse sources through 620 ohm with 30 ps edges. It has two more points:

==============  ==========================================================================================
point           drive
==============  ==========================================================================================
common          both sides of every ring node between vcc and vcc - vswing together at 1.25 GHz, 5 ps steps
still           every ring node held at the mid-level's own level (the replica's crossing level), 8 ps steps
==============  ==========================================================================================

Both points run one window of the logic (8 cycles of 78.125 MHz, 102.4 ns) after the 2.5 ns settling time. cm_window_main and cm_window_mode are the rising edges of fb and mode inside that window, as the mode check counts them, and cm_window_gap is their difference. The mode check needs a gap above one. still_window_mode is the count of mode in the same window with the ring still.

Results
-------

Schematic, from ``signoff sim signoff/solidquad.toml divider --corner C -j 1 --out build/modework/div_C`` (tt in build/modework/div_tt2).

==================  =======  =======  =======
figure              tt       ss_hot   ff_cold
==================  =======  =======  =======
fmin_ghz            1.2      1.2      1.2
fmax_ghz            4.5      4.5      4.5
count               16       16       16
mode_count          16       16       16
cm_count_main       46       0        0
cm_count_mode       16       16       16
cm_window_main      3        0        1
cm_window_mode      8        8        8
cm_window_gap       5        8        7
still_window_mode   0        0        0
divider_ma          1.953    1.458    2.393
lowest tail Vce     0.669 V  0.710 V  0.693 V
ngspice CPU         769 s    833 s    1070 s
==================  =======  =======  =======

In common mode the main chain self-oscillates at tt (one fb period in 46 ring cycles), stops at ss_hot, and gives one edge in the window at ff_cold. The lowest tail Vce is that of the first mode latch's master tail over every point.

With the ring still at the balanced level, mode_in lies within 1 mV of phmid, and the first latch, with no clock, runs at its own self-oscillation with its full swing (a period of 138 ps at tt, 185 ps at ss_hot and 105 ps at ff_cold). At ff_cold the converter gives three edges between 6.9 and 7.3 ns and none in the 98 ns after them, at tt its output falls once, and at ss_hot it holds. mode stays still over the window at every corner. The testbench does not show which of the second latch and the converter stops the edges.

The two longer points cost about 6 CPU-minutes a corner, and the testbench now needs 13 to 18 CPU-minutes (ff_cold the most), against 5 in the plan's budget and close to the 20 minutes that its run is allowed.

Cold crossing
-------------

The crossing at ss_cold (-40 C, vcc 2.375 V) had stopped in the ring side's operating point before (Crossing corners, Failed runs). That operating point now converges by source stepping, whose "singular matrix" warnings on the way are no longer taken as a failure. The chains' operating point then failed at gmin and source stepping, with the main chain alone as with the mode chain alone, and converges through the transient operating point with a 1 pS shunt on every node. The testbench retries with that shunt only when the plain start fails, so the three locked corners ran without it.

From ``signoff sim benches/crossings.toml divider --corner ss_cold -j 1 --out build/modework/cross_ss_cold`` (schematic): fmin_ghz 1.2, fmax_ghz 2.7 (both chains stop at 4.5 GHz), count 16, mode_count 16, cm_count_main 0, cm_count_mode 16, cm_window_main 0, cm_window_mode 8, cm_window_gap 8, still_window_mode 0, divider_ma 1.956, 1081 s of ngspice CPU. The first mode latch's master tail keeps a Vce of at least 0.429 V.

Other decks
-----------

The decks that load ph3, mode_in or phmid (the loop bench's starting groups and whole deck, the quadrature deck, both noise decks and the ring deck) were each run once at tt for a short transient or an operating point from a scratch script, and all of them ran. No figure of those benches was taken. In the 1.5 ns ring deck at band 20, s3p still settling swung 2.248 to 2.477 V, mode_in 1.471 to 1.697 V and phmid sat at 1.604 to 1.610 V, 23 mV above the middle of mode_in's swing.
