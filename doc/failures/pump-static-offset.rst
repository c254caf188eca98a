Static offset of the pump at the ends of vctrl
==============================================

The project's static_offset row limits the static phase offset of the pump to 10 ps at every corner and at both ends of vctrl.
The pump testbench (benches/pump.py) measures it with the real pfd, cp, loop_filter and bias.
ref and fb reach the pfd through the reference buffer of the top cell, and the filter is preset to the end under test and released as the pump is enabled.
fb is then stepped through -40, -20, 0, +20 and +40 ps, two cycles at each step, and the net charge into vctrl is taken from the second cycle.
The ladder starts with an in-phase cycle five cycles after the enable, because the disabled drivers hold two diode nodes at vcc and the filter's release settles with R C2 of about 24 ns.
Runs before the gate-driver fix below took that first cycle two cycles after the enable.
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

On the ring's own pump copy
---------------------------

The results above were taken with 50 uA from a bias pin.
The testbench now feeds ibias from the ring's own copy of the band current (the bias cell, the band DAC ring_dac and ring_pump_copy of cells/ring.sp, without the running ring) at the band that the ring testbench finds for 2.5 GHz nearest vmid at the corner.
That current is 52.7 uA at tt (band 20), 75.9 uA at ss_hot (band 47) and 37.8 uA at ff_cold (band 5), so the corners move to the ends of the input current range below.

.. list-table::
   :header-rows: 1

   * - corner
     - lock band
     - offset_low_ps
     - offset_high_ps
     - slope_low_ua
     - slope_high_ua
     - static up, down (uA)
     - run
   * - tt
     - 20
     - +3.82
     - +3.02
     - 63.13
     - 59.26
     - 52.76, 52.68
     - build/main/pump_tt2
   * - ss_hot
     - 47
     - -8.53
     - -29.47
     - 137.52
     - 129.63
     - 75.95, 74.91
     - build/main/pump_corners
   * - ff_cold
     - 5
     - +5.02
     - +41.21
     - 46.51
     - 38.17
     - 37.82, 37.80
     - build/main/pump_corners

Command: ``signoff sim signoff/solidquad.toml pump --corner C -j 1`` (ss_hot and ff_cold with ``-j 2`` in one call), schematic.
The static_offset row is met at tt and missed at ss_hot and ff_cold at the 1.8 V end.
At ss_hot the charge slope is 1.7 times the static current, so the pulse is stretched between the pfd and the switches, as in the 80 uA scratch runs below.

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

Gate drivers at the corners' copy currents
------------------------------------------

On the ring's copy the testbench gave 3.15 ps at tt, -30.9 ps at ss_hot and +44.5 ps at ff_cold, the worst end being vctrl 1.8 V at both extremes, with a charge slope of 140 and 132 uA on the 75.8 uA copy at ss_hot (``signoff sim signoff/solidquad.toml pump --corner C -j 1``, runs build/pump3/base_tt, base_ss and base_ff, schematic).

Three mechanisms were found in scratch decks of the testbench's ladder with probes on the driver nodes and on the switch currents (build/pump3, schematic).

* The thick-oxide pull-downs of the shifters were too weak at ss_hot.
  An sg13_hv_nmos with its gate at vdd carries 26 uA per um at ss_hot and 96 uA per um at ff_cold, against 250 uA for an sg13_lv_nmos (DC check of single devices).
  At ss_hot the pull-down edge of the o nodes took 300 to 350 ps, and each chain took 550 to 710 ps from the pfd output to the switch gate, about the 680 ps of the pulse.
  The node had not settled when the pulse ended, so the turn-off of the up vctrl gate moved 84 ps for 44 ps of extra pulse width, and the up switch's window grew 1.9 times as fast as the width at the pfd.
  That gain is the charge slope of 1.9 times the copy current.
* The dump follower did not hold dump at vctrl.
  Its offset was +11 mV at vctrl 1.0 V and -13 mV at 1.8 V at ss_hot (+16 and -1 mV at ff_cold), because its two input devices and its two loads see drain voltages that differ by an amount that changes with vctrl.
  The tail nodes jump by that offset each time a pair steers between dump and vctrl, and the charge of the tail capacitance goes to vctrl.
  With the follower replaced by an ideal one in a scratch deck, the pump of attempt 17 below gives +2.7 and -0.5 ps at ss_hot against +11.8 and -3.5 ps with the follower (runs f1i_ss and f1_ss).
* The source currents follow vctrl at ss_hot.
  Up exceeds down by 1.9 % at vctrl 1.0 V and by 0.6 % at 1.8 V at 76 uA (pump_current deck, run b_st_ss), against at most 0.3 % at tt and ff_cold.
  The down cascodes of 0.5 um let the sink's drain follow tail_dn.

The 1.8 V end at ff_cold was not set by the up source's headroom.
The up source and its cascode have 0.77 V there, and the error came from the follower and from each pair's switching point relative to its tail, which moves with vctrl where the two gates of a pair do not cross while both switches conduct.

Fix
^^^

* Each shifter's pull-down is an sg13_lv_nmos (1.5/0.13 um) under a 3 um sg13_hv_nmos cascode whose gate sits at ncas, two hv diodes above ground (1.6 to 1.85 V over the corners).
  A 0.5/2 um bleed from ibias holds the node between them below 1.05 V at ss_hot and ff_cold (runs e24_ss and e24_ff), where it otherwise crept to 1.48 V between pulses (run e22_lv_ss), over the 1.32 V that a thin-oxide device may see.
* The mirror pmos is 8 um, so the mirror edge keeps pace with the pull-down, the kick capacitor is 45 fF, and the keep-alive is a twelfth of ibias.
* The last inverters are skewed harder so both pairs make before they break at every corner: 6 um nmos and 3 um pmos on the pmos gates, 2 um nmos and 8 um pmos on the down dump gate.
  The down vctrl gate (1.75 um nmos, 9.5 um pmos) is skewed harder than its dump gate, which sets the in-phase balance.
* The nmos cascodes are 1 um long and the follower's devices are 40/1 um (input pair) and 24/1.5 um (loads).

The disabled pump, the port list and the 1:1 copies of ibias are unchanged.

Attempts
^^^^^^^^

Each attempt below is a scratch run of the testbench's ladder at the corner's lock band on the ring's copy (band 20, 47 and 5), with the cp version under test, named by its folder under build/pump3.
The figures are the testbench's offset_low_ps and offset_high_ps and the two charge slopes (schematic).

.. list-table::
   :header-rows: 1

   * - attempt, run
     - change
     - ss_hot offsets, slopes
     - ff_cold offsets
     - what was wrong
   * - 1, e1
     - pull-downs as lv nmos (2 um) under a 3 um hv cascode on ncas
     - +67.9, +78.9 ps; 79, 58 uA
     - 
     - slope mended, the mirror edge now the slow one
   * - 2, e2a, e2b
     - weaker pull-downs, mirror 5 um
     - +42.0 ps at 1.0 V; +22.6 ps at 1.0 V
     - 
     - offset, and a first in-phase cycle 1 fC off the later ones
   * - 3, e3
     - mirror 8 um, kick 45 fF
     - +23.7, +2.5 ps; 79, 71 uA
     - +9.9, +4.4 ps
     - the diode node takes several cycles to settle after the enable
   * - 4, e4, e5
     - balanced o edges, keep-alive doubled
     - +54, +31 ps
     - 
     - settled, but up and down pairs break before make at ss_hot
   * - 5, e6
     - e3 with the doubled keep-alive
     - +21.3, -7.1 ps; 80, 75 uA
     - +11.0, +7.6 ps
     - up loses 2.2 fC at 1.8 V, dump-vctrl offset +11 and -13 mV
   * - 6, e7, e8
     - last inverters skewed harder
     - +43.1, +29.4 ps; +30.4, +7.6 ps
     - 
     - offset moved up
   * - 7, e9, e10
     - follower 40/1 um and 24/1.5 um; 40/2 um and 32/3 um
     - +19.2, +2.5 ps; +18.4, +2.6 ps
     - -1.7, +9.9 ps; -7.9, +15.3 ps
     - follower offset halved, longer devices slow
   * - 8, e9i
     - e9 with an ideal follower (diagnostic)
     - +17.1, +8.6 ps
     - -13.8, +8.2 ps
     - at ss_hot the rest follows the static currents
   * - 9, e11, e12
     - follower loads 40/0.5 um
     - +21.5, +7.7 ps
     - 
     - offset +11.8 mV at 1.0 V
   * - 10, e13, e14
     - nmos and pmos cascodes 1 um long
     - +4.8, -35.1 ps
     - -4.6, +11.5 ps
     - up source loses headroom at 1.8 V
   * - 11, e15
     - nmos cascodes 1 um long only
     - +16.3, +0.2 ps
     - -0.9, +10.6 ps
     - currents matched within 0.75 %, offset still high at 1.0 V
   * - 12, e17
     - e15 with the skewed inverters
     - +21.5, +11.2 ps
     - +4.1, +9.0 ps
     - spread between the ends 10 ps at ss_hot, 5 ps at ff_cold
   * - 13, e18
     - up switches with their wells at tail_up
     - +24.2, +10.2 ps
     - +2.8, +21.1 ps
     - worse at ff_cold
   * - 14, e19 to e22
     - down vctrl gate skewed, 1.5 to 2 um nmos and 8 to 12 um pmos
     - e22: +7.6, -7.0 ps
     - e22: +0.8, +4.5 ps
     - met, tt +4.5 and +0.1 ps, but the lv pull-downs see 1.48 V
   * - 15, e23
     - ncas from one hv and one lv diode (1.3 V)
     - -75.3, -74.6 ps; 151, 160 uA
     - 
     - pull-downs too weak again
   * - 16, e24 to e26
     - bleed on the lv drain, trim of the down vctrl gate
     - e26: +6.8, -7.9 ps
     - e26: -3.8, +0.0 ps
     - met with tt at -1.5 and -6.9 ps, on default junction areas
   * - 17, f1
     - e26 with the junction areas of every new or resized device
     - +11.8, -3.5 ps; 73, 69 uA
     - -3.0, -1.5 ps
     - first in-phase cycle after the enable 1.1 fC above the later ones at ss_hot
   * - 18, g1 to g7
     - follower sizes and twice its tail current
     - g3 (20/0.5 and 40/0.5 um): +11.2, -8.6 ps
     - 
     - spread between the ends 16 to 30 ps
   * - 19, h1
     - f1 with a 10.5 um pmos on the down vctrl gate
     - +7.9, -8.4 ps; 73, 69 uA
     - -2.5, -2.8 ps
     - met, tt -3.4 and -9.4 ps, but the in-phase charge at ss_hot and 1.8 V fell from +0.59 to -1.34 fC over the ladder
   * - 20, set5_ss, set5_ff
     - h1 on the testbench with its first in-phase cycle five cycles after the enable
     - +1.8, -17.0 ps; 74, 70 uA
     - -2.1, -5.0 ps
     - missed at ss_hot and 1.8 V; the first in-phase cycle of attempts 1 to 19 fell inside the enable's transient
   * - 21, k1 (kept)
     - h1 with a 9.5 um pmos on the down vctrl gate, settled ladder
     - +10.06, -6.9 ps; 74, 70 uA
     - 
     - tt -1.9 and -9.35 ps; no width of that pmos meets both ss_hot at 1.0 V and tt at 1.8 V

Result on the copy
^^^^^^^^^^^^^^^^^^

The configured testbench with its settled ladder (``signoff sim signoff/solidquad.toml pump --corner C -j 1``, schematic) gives, on the kept pump:

.. list-table::
   :header-rows: 1

   * - corner
     - copy (uA)
     - offset_low_ps
     - offset_high_ps
     - slope_low_ua
     - slope_high_ua
     - off_charge_fc
     - run
   * - tt
     - 52.7
     - -1.90
     - -9.35
     - 54.19
     - 52.19
     - 0.016
     - build/pump3/k1_tt_b
   * - ss_hot
     - 75.8
     - +10.06
     - -6.94
     - 73.91
     - 70.32
     - 0.019
     - build/pump3/k1_ss_b
   * - ff_cold
     - 37.8
     - -1.57
     - -2.09
     - 48.58
     - 44.80
     - 0.014
     - build/pump3/k1_ff_b

The static_offset row is met at tt and ff_cold and missed at ss_hot by 0.06 ps at the 1.0 V end.
The charge is linear over the ladder (largest residual 0.14 fC at ss_hot), and its slope lies within 0.93 to 0.97 times the copy at ss_hot, 0.99 to 1.03 at tt and 1.19 to 1.29 at ff_cold.
The static currents at vmid are 75.78 and 75.39 uA at ss_hot (0.5 %) and 37.80 and 37.82 uA at ff_cold.

Open points
-----------

The offset at ss_hot still moves by 17 ps between the ends of vctrl, mostly through the follower's offset, which an ideal follower removes (attempt 8 and run f1i_ss).
The width of the down vctrl gate's pmos shifts the whole balance, and no width meets both ss_hot at 1.0 V and tt at 1.8 V (attempts 20 and 21), so the margin is set by that spread.
A follower that holds dump within about 2 mV of vctrl over 1.0 to 1.8 V with vcc at 2.375 V, and settles within a cycle of the enable, is the next step.
The input current range of 30 to 80 uA with a bench source was not run on the kept pump.

The pump draws about 0.49 mA at tt (pump supply over the ladder) against its budget of 0.25 mA, more than before because the mirrors are larger and the keep-alives doubled.
