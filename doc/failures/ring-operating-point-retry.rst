Operating point stalls on the stand-in diode
============================================

After the DAC base was lowered to 30 units, the operating point of the ring testbench failed at ff_cold in band 0 and band 62 ("timestep too small" at the initial time point, trouble reported on the npn13G2 diode of the stand-in bias), and once at 125 C ended in a singular matrix on the same device.
Gmin stepping, source stepping and longer iteration limits did not help. The same decks converged with a 1 pS shunt on every node (rshunt) or with a nodeset on the diode at 0.95 V. A nodeset at 0.85 V in every run made other bands fail, and the retries raised the CPU time of the ff_cold run to 372 s.
The deck now carries the 1 pS shunt. A run whose operating point fails or passes a singular matrix is repeated with the diode started at 0.95 V and then at 0.75 V, and each retry is logged on stderr.
In the final runs one run was retried at ss_hot and two at ff_cold, none at tt.

With the bias cell's current-sensing start-up, the ring testbench at ff_cold stopped in its drift search at 125 C: band 6's transient stopped with "timestep too small" at 2.385 ns, as the ring started, with trouble reported on the mode latch's xmode.xqs6 (sign-off run on a clean clone at 7b08303, spec/ring/ff_cold/ring/drift/search125/band6, schematic). The same deck ran to its end with a largest step of 4 ps or with reltol 1e-4, but not with node shunts of 1 nS nor with gear integration (scratch runs build/s18_fix/band6/v1 to v3 and ring_retry). A ring transient that stops with "timestep too small" is now run again with half its largest step, and the retry is logged on stderr.
