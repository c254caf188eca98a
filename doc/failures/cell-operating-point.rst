Cell testbench operating point with the bias cell
=================================================

With the bias cell, ring_dac and ring_replica in the cell testbench, the operating point failed at tt from the ring's balanced-state nodeset alone ("timestep too small", NaN at the npn13G2 thermal limit of the bias core, every stepping method failed). A nodeset from the bias cell solved alone made tt converge but not ff_cold.

The starting values are now merged. The bias cell is solved alone with its reference pins into diodes, the rest of the testbench is solved with vmid and vswing held and the reference currents forced at that solution, and the union of both solutions is the nodeset of the first band's deck. Each later band starts from the solution of the band before, with the dac's leg drains left out, because their voltage follows the band bit.

At ss_hot Newton from the complete nodeset still failed on the thermal limit, gmin stepping failed after it, and source stepping converged, at 14 s of CPU for each operating point. The whole deck therefore sets gminsteps=0, which takes it straight to source stepping (5 s). The deck with the bias cell held keeps gmin stepping, because source stepping fails there at ss_hot.

The first working version ran four sweeps and five operating points for each of five bands, and took more than 5 minutes at ss_hot. One sweep for each input pair, with the other pair in common mode, two probe bands (0 and 63) before the band near 2.5 GHz, and no operating point of its own in the last deck bring ss_hot to 51.6 s of CPU, tt to 13.7 s and ff_cold to 19.1 s (`signoff sim signoff/solidquad.toml cell --corner C -j 1`, schematic).
