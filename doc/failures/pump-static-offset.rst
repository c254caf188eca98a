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

   * - v23
     - nmos cascodes three times wider (m=6, m=3 for the half-current one)
     - +3.60 ps, +3.22 ps
     - -1.18 ps, -8.52 ps
     - +1.08 ps, +9.70 ps
     - met, kept (input current range below)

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
     - +3.60
     - +3.22
     - 60.81
     - 56.67
     - 481.7
     - build/pump2/final_tt
   * - ss_hot
     - -1.18
     - -8.52
     - 60.30
     - 55.38
     - 677.6
     - build/pump2/final_ss_hot
   * - ff_cold
     - +1.08
     - +9.70
     - 73.79
     - 65.62
     - 354.2
     - build/pump2/final_ff_cold

The margin is thinnest at ff_cold and 1.8 V (0.3 ps) and at ss_hot and 1.8 V (1.5 ps).
Before the wider cascodes (v22) the same testbench gave +4.39 ps, -4.42 ps and +9.26 ps at the three corners (runs build/pump/final_*).
The testbench takes 20 ps as its longest step; at tt a 10 ps step gave +3.93 ps and +4.92 ps (scratch runs step10a and step10b).

Input current range
-------------------

The pump current follows the band current of the ring (architecture, section Oscillator and Loop), so ibias can lie anywhere from 30 to 80 uA and the static_offset row must hold over that range.
The testbench checks it with ibias fed from a bench current source instead of the bias block (``python3 benches/pump.py --ibias 30`` in the environment of a ``signoff sim`` run of the pump).
The figures below come from the schematic, from the ladder of that testbench at each end of vctrl, in scratch runs named build/pump2/s/<run>_<corner>_<ibias>_<vctrl>.

.. list-table::
   :header-rows: 1

   * - corner
     - ibias
     - offset at 1.0 V
     - offset at 1.8 V
     - slope at 1.0 V
     - slope at 1.8 V
   * - tt
     - 30 uA
     - +3.05 ps
     - +16.06 ps
     - 37.7 uA
     - 31.8 uA
   * - tt
     - 80 uA
     - +6.87 ps
     - +0.87 ps
     - 94.0 uA
     - 91.2 uA
   * - ss_hot
     - 30 uA
     - -3.97 ps
     - -3.89 ps
     - 47.7 uA
     - 42.3 uA
   * - ss_hot
     - 80 uA
     - -8.06 ps
     - -26.72 ps
     - 146.0 uA
     - 142.2 uA
   * - ff_cold
     - 30 uA
     - +7.72 ps
     - +66.29 ps
     - 37.5 uA
     - 30.0 uA
   * - ff_cold
     - 80 uA
     - -0.08 ps
     - +1.95 ps
     - 92.9 uA
     - 85.1 uA

The row is missed at 1.8 V at tt and ff_cold with 30 uA and at ss_hot with 80 uA.

Three effects set the dependence on the input current.

* At 80 uA and vctrl 1.0 V the down sink left saturation.
  The nmos mirrors take their drain level from cascodes with their gates at vdd, and at 80 uA the gate-source voltage of the narrow cascodes left the sinks too little drain voltage, so the down current fell with vctrl.
  Static currents at tt and 80 uA were 80.70 uA up and 79.26 uA down at 1.0 V (1.8 %), which over the 480 ps overlap is about 0.7 fC of net up charge.
  Cascodes three times wider bring this to 80.28 uA and 79.76 uA (0.65 %), and the offset at tt from +11.0 ps to +6.9 ps.
  Mirrors three times wider as well brought the mismatch to 0.25 % and the offset to +3.4 ps, but raised the offset at 30 uA and 1.8 V to +24.6 ps, so they were not kept.
* The keep-alive current of the shifters is a copy of ibias (1/24 of it).
  At tt and 30 uA and 1.8 V the offset went from +57.6 ps with a third of the keep-alive current to +15.4 ps with the present one and to +11.4 ps with three times as much, but a larger fixed keep-alive current pushed ss_hot at 1.8 V to -13.8 ps at the nominal current.
  A keep-alive current from a resistor, which does not follow ibias, changed the worst points by less than 3 ps (run n).
* The remaining error at 1.8 V is a charge that does not scale with the pump current, about 0.5 fC at tt and 2 fC at ff_cold with 30 uA, so it grows as 1/ibias in picoseconds.
  The down switch has only about 1 V of gate drive at vctrl 1.8 V (tail_dn sits 0.2 to 0.5 V below vctrl), and a three times wider switch brought tt at 30 uA and 1.8 V to +11.6 ps but raised tt at 30 uA and 1.0 V to +19.1 ps and ff_cold at 30 uA and 1.8 V to +49.7 ps.
  At ss_hot with 80 uA the charge slope is 1.7 times the static current, so the gate chain stretches the width difference, and the in-phase charge is -3.8 fC.

.. list-table::
   :header-rows: 1

   * - run
     - change, from v22
     - worst figures
     - what was wrong
   * - base
     - none
     - tt: +1.5, +15.4 ps at 30 uA, +11.0, +3.6 ps at 80 uA; ss_hot 80 uA 1.8 V: -39.6 ps; ff_cold 30 uA 1.8 V: +63.3 ps
     - missed at both ends of the range
   * - c
     - keep-alive from a resistor-fed diode, about 1.5 uA
     - tt 30 uA 1.8 V: +18.3 ps
     - too little keep-alive current
   * - d
     - follower reference from a resistor instead of pref
     - tt 30 uA 1.8 V: +13.9 ps
     - follower bias is not the cause
   * - e, f
     - nmos mirrors three times wider (e also with cascodes), keep-alive ratio kept
     - tt 80 uA 1.0 V: +3.4 ps and +4.4 ps; tt 30 uA 1.8 V: +24.3 ps and +24.6 ps
     - low-current end worse
   * - f3, f4
     - keep-alive a third and three times the present one
     - tt 30 uA 1.8 V: +57.6 ps and +11.4 ps
     - keep-alive sets the low-current error
   * - g4, g8
     - wide mirrors, fixed keep-alive of about 3.9 uA and 7.2 uA
     - tt 30 uA 1.8 V: +11.2 ps and +13.5 ps; g4 at nominal current: ss_hot 1.8 V -13.8 ps
     - nominal row missed at ss_hot
   * - h
     - g4 with down switches 6 um wide
     - tt within 7.1 ps over the range; nominal current: ss_hot 1.8 V -12.5 ps, ff_cold 1.0 V +12.2 ps; ss_hot 80 uA 1.8 V -32.3 ps; ff_cold 30 uA +29.8 ps
     - nominal row missed at ss_hot and ff_cold
   * - k (v23, kept)
     - nmos cascodes three times wider
     - table above
     - missed at tt and ff_cold with 30 uA and 1.8 V, ss_hot with 80 uA and 1.8 V
   * - m
     - k with down switches 6 um wide
     - nominal ss_hot 1.8 V -7.5 ps; tt 30 uA: +19.1, +11.6 ps; ff_cold 30 uA 1.8 V +49.7 ps; ss_hot 80 uA 1.8 V -31.5 ps
     - worse at 30 uA
   * - n
     - k with a keep-alive of about 2 uA from a resistor
     - ss_hot 80 uA 1.8 V -24.9 ps; ff_cold 30 uA 1.8 V +62.5 ps
     - the worst points are not set by the keep-alive
   * - ob
     - k with sg13g2_buf_1 in place of the reset delay of the pfd (overlap 410 ps at tt, 578 ps at ss_hot)
     - tt 30 uA 1.8 V +13.1 ps; ss_hot 80 uA 1.8 V -79.1 ps with a slope of 364 uA and a largest residual of 6.5 fC
     - the gate chain needs the longer overlap at ss_hot

Open points
-----------

The charge is linear over the ladder at the nominal current (largest residual 0.20 fC), but its slope runs above the static pump current: 56 to 61 uA against about 50.6 uA at tt, and 66 to 74 uA against 62.3 uA at ff_cold (runs build/pump2/final_*).
At ss_hot the slope is 55 to 60 uA against 38.2 uA static, and at 80 uA it is 142 to 146 uA, with a largest residual of 0.78 fC at 1.8 V.
The reset delay of the pfd is unchanged (sg13g2_dlygate4sd1_1), because the one shorter delay tried (run ob) lost linearity at ss_hot with 80 uA.

The pump draws about 0.40 mA at tt (0.40 and 0.41 mA in run build/pump2/final_tt) against 0.24 mA for the first cut, because the two shifters fed by upb and dnb carry their 50 uA input current between pulses.
