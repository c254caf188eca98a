Operating point of the whole transistor loop
============================================

The whole transistor deck of the loop testbench (benches/loop.sp at tt) found no DC operating point. Plain Newton, gmin stepping, source stepping and the transient operating point all ended in a NaN from the npn13G2 temperature limiting, first reported at the bias block's core diode.

The testbench now starts the deck from initial conditions on every net, merged from smaller operating points that do converge: the bias block alone with its pins loaded by diodes like the receiving ones, and then four groups fed from that solution by ideal currents and by vmid, vswing and vctrl sources (the ring with the balanced-state nodeset of the ring testbench, the pfd and pump with the filter, the two dividers, and the two out_buffers with the quad_detector and the lane loads). The transient operating point then holds every net at its merged value.

The first cut of these groups failed as well. With all blocks in one deck the ring diverged (NaN at xring.x0.xq1). With the dividers' tap inputs on ideal voltage sources the first cml_div2 reference diode diverged (xdivmain.xhalf.xqref), with and without ``noopiter``, and the same happened with the pfd and pump in the same deck as the dividers. The taps are now driven apart (one side at vcc, the other 0.3 V below) through 300 ohm like a CML load, the decks set ``noopiter``, and the pump group is run apart from the dividers with fb tied low. All four groups and the bias then converge at tt in 13 s of CPU in total.
