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
