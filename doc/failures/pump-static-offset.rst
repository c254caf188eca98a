Static offset of the pump at the ends of vctrl
==============================================

The specification's static_offset row limits the static phase offset of the pump to 10 ps at every corner and at both ends of vctrl.
The pump testbench (benches/pump.py) measures it with the real pfd, cp, loop_filter and bias.
ref and fb reach the pfd through the reference buffer of the top cell, and the filter is preset to the end under test and released as the pump is enabled.
fb is then stepped through -40, -20, 0, +20 and +40 ps, two cycles at each step, and the net charge into vctrl is taken from the second cycle.
The charge slope is the least-squares slope over the ladder and the offset is the in-phase charge over that slope.
A positive offset means net up charge in phase, so fb settles ahead of ref in lock.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - offset_ps
     - larger magnitude of the two offsets below, the figure of the static_offset row
   * - offset_low_ps, offset_high_ps
     - signed offset at vctrl 1.0 V and 1.8 V
   * - slope_low_ua, slope_high_ua
     - charge slope at 1.0 V and 1.8 V
   * - slope_ua
     - mean of the two slopes, which stands for the lock point at vmid
   * - overlap_ps
     - width of the up and down pulses at the pfd outputs in phase

The loop testbench can take the slope at its lock point from charge_slope(corner, vctrl, folder) in benches/pump.py.

What was seen
-------------

The first cut, run through this testbench at tt (scratch run base_firstcut, schematic), gave -1.13 fC a cycle in phase at vctrl 1.0 V and +5.17 fC at 1.8 V, which is -19.7 ps and +100.1 ps with slopes of 57.4 and 51.6 uA.
The figure of 20.7 ps in the design review was taken at 1.4 V with vctrl held by a 100 ohm source.

Cause
-----

Three effects added up.
The up switch gate had one more inverter than the down switch gate, and the latching shifters set the pulse edges.
Each switch of a rail-to-rail pair turns on at a gate voltage that follows vctrl (about vctrl - 0.8 V for the pmos and vctrl + 0.6 V for the nmos), so slow gate edges move the switching instants with vctrl, in opposite directions for up and down.
A pair that opens both switches for a moment parks its current on the tail node and hands it to whichever switch closes next, which on one edge is the wrong side.

Fix
---

Every switch gate now comes from an identical chain: a current-mirror shifter with a 2 uA keep-alive in its diode and a 30 fF capacitor from the complementary input onto the diode node, then two inverters.
The shifter holds no latch, and its diode node is kicked through its whole swing on both edges, so it starts each edge from the same level whatever the pulse width.
Each pair takes one gate from the pulse (up, dn) and one from its complement (upb, dnb).
The last inverters are sized so that the pmos gates fall ahead of their rise and the nmos gates rise ahead of their fall, and every gate edge stays fast.
Both sources are cascoded (a wide-swing pmos cascode was added to the up source).
In the pfd the inverters that drive upb and dnb were changed from sg13g2_inv_1 to sg13g2_inv_2, so the complements turn ahead of up and dn on both edges and neither switch pair opens both switches at once.

Attempts
--------

Every figure below comes from the schematic, in scratch runs of the testbench's ladder with the cp version under test (20 ps longest step), named by their folder under build/pump.
Offsets are at vctrl 1.0 V and 1.8 V.

.. list-table::
   :header-rows: 1

   * - run
     - change
     - tt
     - ss_hot
     - ff_cold
     - what was wrong
   * - v3
     - four current-mirror shifters, 0.5 um inputs
     - +16.8 fC, +14.8 fC
     -
     -
     - shifter slower than the pulse, dump switches never opened
   * - v5
     - 1 um inputs and a 10 fF kick
     - -41 ps at 1.0 V
     -
     -
     - diode node of the complement's shifter not settled within the pulse
   * - v6, v7
     - one shifter a path, the two gates of a pair from consecutive inverters
     - -9.0 fC, -15.1 fC at 1.0 V
     -
     -
     - each pair opens both switches on one edge
   * - v9, v15
     - all four switches pmos, wells at their sources
     - +2.8 fC and +40 fC, +18.9 fC and +17.0 fC
     -
     -
     - the down switches' gates couple into vctrl and dump through their sources
   * - v10
     - 30 fF kick
     - -2.94 fC (-41 ps) at 1.0 V
     -
     -
     - up pair opens both switches at the trailing edge
   * - v11, v12
     - make-before-break by slow last edges
     - +19 ps, +49 ps
     -
     -
     - slow edges move the switching instants with vctrl
   * - v13
     - switches turned on by pulling their gates to vdd
     - -67 ps, -72 ps
     -
     -
     - up switch needs 1 V of gate drive, tail_up at 2.22 V, down current 47.4 uA
   * - v14
     - stronger last inverters
     - +12.2 ps, +55.6 ps
     - +21.6 ps, +39.3 ps
     - +23.1 ps, +44.5 ps
     - down dump gate pulse only 140 ps wide
   * - v16
     - delay from the pre-driver
     - +82.6 ps, +38.0 ps
     - +27.2 ps, +81.0 ps
     - +61.0 ps, +15.7 ps
     - slow pre-driver edges carry over to the gates
   * - v18
     - milder last inverters
     - -13.8 ps, -16.4 ps
     - -25.6 ps, -41.3 ps
     -
     - up pair opens both switches at the trailing edge
   * - v20
     - weaker pre-driver pull-down in the up chains
     - +6.6 ps, +43.5 ps
     - -0.6 ps, +35.7 ps
     -
     - delayed but slow up gate rise brings back the vctrl dependence
   * - v21
     - upb and dnb driven by sg13g2_inv_2 in the pfd
     - +5.9 ps, +7.6 ps
     - +7.8 ps, +2.4 ps
     - +3.2 ps, +17.3 ps
     - met except at ff_cold, 1.8 V
   * - v22
     - up last pmos 4 um to 5 um
     - +3.6 ps, +4.4 ps
     - +3.1 ps, -4.4 ps
     - +1.0 ps, +9.3 ps
     - met

Result
------

The configured testbench (``signoff sim signoff/solidquad.toml pump --corner C -j 1``, schematic) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - offset_low_ps
     - offset_high_ps
     - slope_low_ua
     - slope_high_ua
     - overlap_ps
     - run
   * - tt
     - +3.64
     - +4.39
     - 62.15
     - 56.86
     - 481.7
     - build/pump/final_tt
   * - ss_hot
     - +3.14
     - -4.42
     - 62.38
     - 56.75
     - 677.5
     - build/pump/final_ss_hot
   * - ff_cold
     - +0.98
     - +9.26
     - 75.42
     - 65.40
     - 354.2
     - build/pump/final_ff_cold

The margin is thinnest at ff_cold and 1.8 V (0.7 ps).
The testbench takes 20 ps as its longest step; at tt a 10 ps step gave +3.93 ps and +4.92 ps (scratch runs step10a and step10b).

Open points
-----------

The charge is linear over the ladder (largest residual 0.17 fC), but its slope runs above the static pump current: 57 to 62 uA against about 50.7 uA at tt, and 65 to 75 uA against 62.3 uA at ff_cold (scratch run v22f, static current at 1.4 V).
The reset delay of the pfd is unchanged (sg13g2_dlygate4sd1_1), and no shorter overlap has been tried with the new shifters.

The offset holds at the nominal input current only.
With ibias fed from a bench current at tt (``--ibias``, scratch runs ib30 and ib80), it is +1.5 ps and +15.4 ps at 30 uA and +11.0 ps and +3.6 ps at 80 uA (1.0 V and 1.8 V), so the row is missed at both ends of the 30 to 80 uA range that the ring's icp port may deliver.

The pump draws about 0.40 mA at tt against 0.24 mA for the first cut, because the two shifters fed by upb and dnb carry their 50 uA input current between pulses.
