Planted common-mode ring
========================

The mode_ratio row holds the differential loop gain of a ring stage to at least 5 times its peak common-mode loop gain. A CML pair rejects common mode only through its tail impedance, and in this ring the largest devices on the tails are the thick-oxide cascodes (XC1, XC2) and steering pair (XF1, XF2) of ring_tail, whose drains put about 0.13 pF on the main tail and 0.11 pF on the auxiliary tail.

The planted fault (faults/common_mode_ring.patch) writes those four devices with m where ng was meant. Each becomes 8, 4 or 24 whole devices of the drawn width in parallel, and the drain capacitance grows to 2.87 pF on the main tail and 2.62 pF on the auxiliary tail. These values come from an ac run of the single devices at the tail bias of tt (drain 1.54 V, gate 1.4 V, source 0.69 V, at 1 GHz, scratch deck build/capcheck). The stage current rises by only about 6% (the wider cascodes lift the unit drains from 0.37 to 0.54 V at tt and band 63), so the differential gain moves little while the tails stop degenerating the pairs in common mode near 2 GHz.

Hand estimate
-------------

At tt's lock band a stage carries about 1 mA, so gm is about 19 mS a side. Counting these drains alone, the tail corner 2 gm / (2 pi C) falls from about 47 GHz to about 2.1 GHz. Above it the common-mode gain of a stage approaches that of one side, gm times the load. With a load of about 0.4 kohm and 0.25 pF this gives a stage gain near 3 at 2 GHz, so the four-stage loop through the main pairs reaches about 100 against a differential loop gain of about 50, a ratio near 1. The bench gives a smaller stage gain (2.06 at 1.87 GHz at tt), but still a ratio under 5 at every corner.

Results
-------

Schematic, cell bench, vctrl at vmid. The clean columns come from ``signoff sim signoff/solidquad.toml cell --corner C -j 1 --out build/base_C`` on the unpatched netlists. The planted columns come from the sign-off's own fault run, ``signoff run signoff/solidquad.toml --only faults -j 1``, in a copy of the project whose configuration lists this fault alone (folder build/onlyfault, fault copy under build/signoff/solidquad/faults/common_mode_ring/run). With ``--only faults`` the sign-off then reruns the whole specification on a clean copy, which would run every bench at every corner, and that rerun was stopped. The same figures came from the cell bench on a scratch copy with the same four device changes (build/H_tt, build/H_ss_hot, build/H_ff_cold).

==================  ========  ========  ========  ========  ========  ========
figure              clean tt  planted   clean     planted   clean     planted
                              tt        ss_hot    ss_hot    ff_cold   ff_cold
==================  ========  ========  ========  ========  ========  ========
band                41        43        63        63        23        24
dm_loop_gain        51.6      63.1      33.5      44.9      85.8      103.8
cm_aux_loop_gain    0.0155    0.0818    0.0130    0.0744    0.0185    0.0915
cm_main_loop_gain   0.00327   17.9      0.00225   13.9      0.00487   26.8
cm_main_ghz         6.46      1.87      5.66      1.61      6.64      1.86
gain_ratio          3339      3.53      2572      3.24      4633      3.88
==================  ========  ========  ========  ========  ========  ========

The row fails at every corner under the fault, and the loop through the main pairs becomes the larger common-mode loop, where the clean ring's larger loop is the one through the auxiliary pairs. Note that the planted ring still has 3.2 to 3.9 times more differential than common-mode loop gain. It fails the row's margin, but no transient of it has been run, so it is not shown to start in common mode.

Slips that missed
-----------------

Other sizing slips were tried first, each patched into a scratch copy and run through the cell bench at tt (``signoff sim signoff/solidquad.toml cell --corner tt -j 1 --out build/RUN``). None brought gain_ratio under 5.

=====================================================  ==========  ==========  ==========
slip                                                   gain_ratio  dm gain     run
=====================================================  ==========  ==========  ==========
tail units XS1 and XS2 at l = 0.13 um                  57.7        0.286       A_tt
XS1 at ten times its width (w = 40 um)                 26310       20972       D_tt
auxiliary share at the main share's size (XS2 m = 46)  2547        126.9       E_tt
steering pair at ten times its width (ng = 240)        46.5        51.7        C_tt
steering pair alone with m = 24 for ng = 24            4.35        51.7        G_tt
=====================================================  ==========  ==========  ==========

At minimum length the units carry less current at the same vbn (0.45 V), so the stage starves and both loops fall. Wider units raise the current, and the differential gain rises far more than the common-mode gain. The steering pair alone with m for ng misses by only 13% at tt, so the fault takes the cascodes as well. An ideal capacitor of 3, 8 and 20 pF added to each tail gave 1.46, 0.51 and 0.31 at tt (build/F_3p, build/F_8p, build/F_20p), which sets the scale of tail capacitance at which common mode wins outright.
