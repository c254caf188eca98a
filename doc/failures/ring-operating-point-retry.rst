Operating point stalls on the stand-in diode
============================================

After the DAC base was lowered to 30 units, the operating point of the ring testbench failed at ff_cold in band 0 and band 62 ("timestep too small" at the initial time point, trouble reported on the npn13G2 diode of the stand-in bias), and once at 125 C ended in a singular matrix on the same device.
Gmin stepping, source stepping and longer iteration limits did not help. The same decks converged with a 1 pS shunt on every node (rshunt) or with a nodeset on the diode at 0.95 V. A nodeset at 0.85 V in every run made other bands fail, and the retries raised the CPU time of the ff_cold run to 372 s.
The deck now carries the 1 pS shunt. A run whose operating point fails or passes a singular matrix is repeated with the diode started at 0.95 V and then at 0.75 V, and each retry is logged on stderr.
In the final runs one run was retried at ss_hot and two at ff_cold, none at tt.
