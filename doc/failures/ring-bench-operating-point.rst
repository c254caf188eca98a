Ring testbench operating point with the bias and output buffer cells
====================================================================

With the bias cell and out_buffer in the ring testbench, the operating point at tt failed at some bands and control voltages ("timestep too small", NaN on every node, first reported on an npn13G2 of the bias core or of the stand-in).
The ring with the stand-in bias and estimated loads, and the ring with both dividers, converge at every band tried. Adding the out_buffer cells alone makes the same deck fail, and so does the bias cell alone.
A nodeset of the ring's balanced state (stage outputs, emitters, replica and DAC nodes) is part of the deck, which made the deck with the real bias converge at band 27 but not at every band and vctrl.
Until the cells converge together with the ring, the ring testbench runs from the Vbe/R stand-in bias and 30 fF estimated loads on ph0 and ph2.

The same search showed that the npn13G2 follower of the replica amplifier drew its base current from vswing, which the bias block feeds through 1 Mohm, and would have moved the swing by about 40 mV. The followers are now thick-oxide NMOS.
