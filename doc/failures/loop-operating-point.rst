Operating point of the whole transistor loop
============================================

The whole transistor deck of the loop testbench (benches/loop.sp at tt) found no DC operating point. Plain Newton, gmin stepping, source stepping and the transient operating point all ended in a NaN from the npn13G2 temperature limiting, first reported at the bias block's core diode.

The testbench therefore starts the deck from initial conditions on every net, merged from smaller operating points that do converge. The bias block is solved alone with its pins loaded by diodes like the receiving ones. Four groups are then solved one at a time, each fed from that solution by ideal currents and by vmid, vswing and vctrl sources:

.. list-table::
   :header-rows: 1

   * - group
     - deck
     - blocks
   * - ring
     - benches/loop_cut_ring.sp
     - ring and its tap wires, started from benches/loop_ring_nodeset.sp
   * - pump
     - benches/loop_cut_pump.sp
     - reference buffer, pfd, cp, loop_filter and refdiv, with ref and fb low
   * - dividers
     - benches/loop_cut_dividers.sp
     - main and mode divider chains, taps driven apart
   * - outputs
     - benches/loop_cut_outputs.sp
     - both out_buffers, quad_detector, lane loads and the reference side for clk

Each group file is a plain netlist that benches/loop_cut.sp includes with the corner's models and the bias solution as parameters, so a group can be solved by hand. Its instances carry the names of cells/solidquad.sp, which the testbench checks, so their nodes map onto the whole deck. The pump group is solved twice, with cp_en low for the lock-point probes and high for the runs that start with the pump enabled. The ring's starting voltages sit in benches/loop_ring_nodeset.sp, which the ring testbench can include in place of its own copy.

The first cut of these groups failed as well. With all blocks in one deck the ring diverged (NaN at xring.x0.xq1). With the dividers' tap inputs on ideal voltage sources the first cml_div2 reference diode diverged (xdivmain.xhalf.xqref), with and without ``noopiter``, and the same happened with the pfd and pump in the same deck as the dividers. The taps are now driven apart (one side at vcc, the other 0.3 V below) through 300 ohm like a CML load, the decks set ``noopiter``, and the pump group is solved apart from the dividers with fb tied low. The bias and the four groups converge at tt in about 13 s of CPU in total.

A starting state moved to another control voltage must move every filter node that sits at vctrl, the internal nodes of the cap_cmim plates included. A whole-deck run at tt started 50 mV below the solved vctrl with only vctrl and the zero node moved drifted back by 48 mV within 36 ns with the pump off, because the plates' internal nodes still held the old charge.

Settling run with the ring's band DAC
-------------------------------------

The pump's ibias now comes from the ring's icp port, a copy of the band current. In the settling run the ring itself is the phase-domain block, so the deck carries ring_dac and ring_pump_copy from the ring cell on the bias block's iref_ring with the lock band's code. The first settling run at tt in this form (``signoff sim signoff/solidquad.toml loop --corner tt -j 1``, build/loop2/loop_tt) found no operating point. Plain Newton, gmin stepping, source stepping and the transient operating point each ended with every node at NaN, first reported at the bias block's core diode (xbias.xq1).

The deck now sets the DAC's nodes near their solution (gref 0.61 V, dfold vcc - 1.0 V, vbn 0.38 V, icp 1.0 V, the ring testbench's starting values) and runs gmin stepping first (``noopiter``). Each change alone converged at tt, to the same point (vmid 1.3998 V, icp 1.0405 V), and both are kept.

In the whole deck's ring group the icp port is held at 1.0 V by a source whose current (52.66 uA at tt, the same as benches/loop_copy.sp gives) feeds the pump group's ibias. The pump group then puts icp at 1.0405 V at tt.

Pump group with the pump enabled at ff_cold
-------------------------------------------

After the ring's DAC and the bias were changed for range margin and drift, the loop testbench at ff_cold (clean-clone run of 2026-12-21 on commit 822b189, stopped once this was seen) lost its upper probe. The pump group solved with cp_en high at vctrl 1.3981 V found no operating point: gmin stepping, source stepping and the transient operating point all failed with "trouble with node icp", while the same group at the lower probe (1.0981 V) and with cp_en low converged. The probe's failure ended the whole-deck runs, so lock at ff_cold was not judged.

The group now sets icp near the pump's diode (``.nodeset v(icp)={icp_pin}``, 1.0 V) in benches/loop_cut_pump.sp. The failing deck, copied from that run and solved again by hand, converged with the nodeset to icp 0.929 V and failed again without it. The same group decks of the tt and ss_hot probes and starts gave the same icp with and without it (1.0380 V and 1.2503 V), scratch runs in build/opfix.
