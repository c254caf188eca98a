Divider transient stops at steps above 8 ps
===========================================

The common-mode run of the divider testbench at tt (1.25 GHz, maximum step 16 ps, one step in 50 of a cycle) stopped at 0.45 ns with "timestep too small" on an npn13G2 of the mode chain, and the same happened on the balanced drive at 1.25 GHz (2.47 ns) and with 10 ps and 12 ps steps in common mode.
The log shows "the temperature limiting function received NaN", which ngspice prints when a NaN reaches the limiting of a thermal node. Once that happens every later iteration fails, and the device named in the message changes from run to run (tap drivers, latch devices, the current sources).
The same deck with 8 ps steps ran 43 ns without error, so the maximum step is capped at 8 ps. The ladder below 3.1 GHz therefore takes more steps than one in 50 of a cycle, which sets most of the bench's CPU time.
