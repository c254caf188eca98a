Whole-loop operating point does not converge
============================================

The first closed-loop deck (benches/loop.sp with every block as transistors, tt) stopped before its first time point. Plain Newton, dynamic and true gmin stepping, source stepping and ngspice's transient operating point all failed, with "The temperature limiting function received NaN" and "trouble with xdut.xbias.xq1" in the log.

Subsets of the top netlist were solved one at a time with `op` at tt. The bias alone, the bias with the ring (given the ring's balanced-state nodeset and a bias nodeset from the bias-alone solution), the bias with the pump and filter, and the bias with the ring, pump and filter (vctrl held by a source, nodesets from the smaller solutions) all converged. The same subsets without nodesets failed, and so did any larger set whose new block had no starting values. An out_buffer alone with DC inputs and an ideal bias current failed too, while removing either its self-biased inverter chain or its duty integrators let it converge, so its high-gain DC loop is one cause. Disabling the HBT self-heating (selft=0) removed the NaN message but not the failure, so the NaN is a symptom of a poor starting point and not its cause. A power-up transient from zero with ramped supplies ran, but the bias takes 14 to 23 us to start, which rules it out for a 1.5 us run.

The fix is to start the whole deck from a complete nodeset assembled from the solutions of subsets that converge, each solved with its boundary nets driven at the values of the neighbouring subset, and to hold vctrl by `.ic` in the transient operating point. The loop bench builds that nodeset at the corner it runs.
