Cell testbench common-mode loop gain
====================================

The first cell testbench drove one ring_stage from ideal sources at its inputs, with the auxiliary input leading the main one by 45 degrees, and took the common-mode loop gain as the largest fourth power of the stage's common-mode gain with all four inputs moving together. At tt it printed gain_ratio = 4.05e5 (cm_loop_gain_peak = 1.42e-5), schematic, from `signoff sim signoff/solidquad.toml cell --corner tt`.

That figure did not describe the ring. In common mode the auxiliary pairs close a two-stage loop (stage k drives stage k+2, which drives stage k), and the main pairs close a loop through all four stages. Either can oscillate, so the peak common-mode loop gain is the larger of the two, each taken where its phase closes the loop.

The testbench now opens stage 1 of a copy of the ring's surroundings. Its main and auxiliary inputs come from two real ring_stage cells, and its outputs drive the next stage's main pair, the auxiliary pair two stages on, the ring_tap into a cml_div2 and the start-kick devices. Every stage is biased through ring_tail, ring_dac and ring_replica from the bias cell. Inputs that no stage drives are held at their own stage's output by a 1 H choke and grounded for ac by 1 uF.

Two sweeps give both modes. Each drives one input pair differentially and the other in common mode by ac currents into the driving stage's outputs, and the two transfers of each mode are solved from the pair of sweeps. The differential stage gain is the main transfer plus the auxiliary transfer turned 45 degrees ahead, and its phase crossing of -45 degrees gives the oscillation frequency. The common-mode loops are the auxiliary transfer squared and the main transfer to the fourth power, each at its largest closure, including dc.

Results
-------

Schematic, vctrl at vmid, at the band whose small-signal oscillation frequency is nearest 2.5 GHz. Each column comes from `signoff sim signoff/solidquad.toml cell --corner C -j 1` on this version.

==================  ========  ========  ========
figure              tt        ss_hot    ff_cold
==================  ========  ========  ========
band                29        55        8
fosc_ghz            2.544     2.512     2.533
dm_loop_gain        7.68      1.81      21.7
cm_aux_loop_gain    4.40e-4   3.36e-4   5.49e-4
cm_aux_ghz          4.84      4.29      5.00
cm_main_loop_gain   2.63e-6   1.60e-6   4.02e-6
cm_main_ghz         5.86      5.22      6.16
gain_ratio          17472     5382      39576
ngspice CPU         13.7 s    51.6 s    19.1 s
==================  ========  ========  ========

The two-stage loop through the auxiliary pairs is the larger common-mode loop at every corner, about 30 times the first bench's figure, and gain_ratio is 23 times smaller at tt. The row mode_ratio (at least 5) is met at every corner.

Driving the common mode at the inputs of the driving stages, as the first version of this testbench did, showed a false common-mode gain of 0.085 near 60 to 100 MHz. The 0.5 V of common mode at those inputs reached the shared bias nets (vmid, vbn, vload) and the output of the stage under test by a path that bypasses its inputs, while the driving stages pass only about 1e-3 of it on. The ac currents into the driving stages' outputs remove that path.
