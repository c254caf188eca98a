Divider count off by one after start-up
=======================================

The tt run of the divider testbench (``signoff sim signoff/solidquad.toml divider --corner tt``) with one counted output period and two input cycles of settling gave a main-chain count of 17 at 3.2 GHz and 4.5 GHz, while the mode chain gave 16.
The first fb edge came at 0.66 ns at every frequency. It is produced by the CML latches resolving from their balanced operating point, not by a clock edge, so the period that starts there holds one input cycle too many.
Output edges in the first 2.5 ns are now ignored, and each point runs long enough for one whole period after that. The same run then gave 16 for both chains at every ladder frequency.
