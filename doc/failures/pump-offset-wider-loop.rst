Pump offset on the revised ring and the wider loop
==================================================

The pump testbench presets the loop filter to one end of vctrl (1.0 or 1.8 V), releases it as cp_en rises, waits five cycles and then steps fb through a ladder of delays (0, -40, -20, 0, +20 and +40 ps, two cycles each).
The charge a cycle is the current through a zero-volt source between the pump's output pin and the filter, taken over one reference period around each ref edge.
The charge slope is the least-squares slope over the ladder, and the offset is the mean in-phase charge over that slope.
The revised ring feeds the pump from its copy at three tail units, 72.7 uA at ss_hot's lock band 42, and the wider loop's filter is 48 k, 15 pF and 0.24 pF (0.31 pF with the parasitics of vctrl).
Every figure in this note is from the schematic.

What was seen
-------------

At ss_hot the static_offset row (at most 10 ps at both ends of vctrl) was missed on the revised ring with the wider filter, and the charge slope fell below the copy current.

.. list-table::
   :header-rows: 1

   * - ring, filter
     - offset_low_ps
     - offset_high_ps
     - slope_low_ua, slope_high_ua
     - copy (uA)
     - run
   * - revised, 48 k, 15 pF, 0.24 pF
     - +11.46
     - +4.89
     - 64.6, 58.7
     - 72.7
     - build/pump_ss_hot
   * - first, 48 k, 15 pF, 0.24 pF
     - +10.28
     - +2.75
     - 67.6, 61.5
     - 76.2
     - build/pump_ss_hot of the safe worktree
   * - first, 34 k, 28 pF, 0.7 pF
     - +9.90
     - -7.15
     - 74.3, 70.7
     - 76.2
     - continuous-integration run of the safe branch at 6452fb1 (build/signoff/solidquad in its clone)

Cause
-----

The scratch runs below are copies of the testbench's rendered ss_hot decks, named by their folder under build/pumpwork/diag.

The testbench reads its ladder on a vctrl that has not settled.
The first cycle after cp_en rises carries 15.3 to 15.5 fC of enable charge into vctrl, which lifts it by 37 mV at the 1.0 V end and 54 mV at the 1.8 V end on the wider filter's C2.
That step drains into C1 with R C2 of about 15 ns, so the first in-phase cycle, five cycles after the enable, still sees vctrl 19 mV (1.0 V) and 25 mV (1.8 V) above its end and falling by 4 to 7 mV a cycle.
On the first filter the same step lifted vctrl by 21 mV, and the first in-phase cycle saw 13 mV.
Two effects of this movement set the figures.

* The in-phase charge follows vctrl's excursion from its settled level, by about 0.03 fC per mV at both ends.
  At the 1.0 V end it falls from +0.96 fC in the first in-phase cycle to +0.45 fC in the last, and the testbench takes the mean of the three.
* Each reading is short by 0.1 to 0.2 pF times the change of vctrl over its cycle.
  The pump's own capacitance on its output pin (mostly the gate of the dump follower's 40/1 um input device, then the switch drains and the wire) lies on the pump side of the sense source, so it keeps part of each cycle's charge while vctrl rises and returns it while vctrl falls.
  Every ladder step moves vctrl by 2 to 6 mV a cycle in the direction of its own charge, so the error flattens the line.
  The enable charge shows the same split: 15.5 and 15.3 fC pass the sense source at the two ends, against 19.7 and 22.8 fC with vctrl held.

The charge slope therefore falls with C2 (about 0.7 pF in the first loop, 0.31 pF in the wider one) and not through the sources' output resistance.
The static currents change by 0.39 uA (up) and 0.17 uA (down) between the two ends of vctrl, which over the overlap is less than 0.001 fC a millivolt.
A scratch run of the ladder deck with 1 nF added from vctrl to ground holds vctrl within 0.1 mV (runs hold10 and hold18).
There the slope at 1.0 V is 80.5 uA against 64.6 uA with the filter, and every ladder cycle lies within 0.08 fC of the line (0.27 fC with the filter).
With vctrl held the slope is 1.11 times the copy, which is the remaining stretch of the gate chain at ss_hot.

In-phase charge
^^^^^^^^^^^^^^^

The in-phase charge was split by path with zero-volt sources at the drains of the four switches, in the deck with vctrl held (runs split10 and split18).
The static currents come from the testbench's current deck at each end (static_1.0 and static_1.8), and the node voltages from the same deck (op_1.0 and op_1.8).

.. list-table::
   :header-rows: 1

   * - vctrl
     - up into vctrl
     - down out of vctrl
     - static up, down
     - net
     - from the current mismatch
     - from the switching windows
   * - 1.0 V
     - 50.07 fC
     - 49.22 fC
     - 72.73, 72.23 uA
     - +0.85 fC
     - +0.34 fC
     - +0.51 fC (up window 7.0 ps longer)
   * - 1.8 V
     - 47.93 fC
     - 49.28 fC
     - 72.34, 72.40 uA
     - -1.35 fC
     - -0.04 fC
     - -1.31 fC (up window 18.1 ps shorter)

At 1.0 V the up path carries the excess.
0.34 fC of it comes from the up source running 0.69 % above the down sink, because the up source and its cascode have 0.4 V more across them than at 1.8 V, and the rest from the longer up window.
At 1.8 V the up path delivers 1.35 fC less than the down path, almost all of it in the switching windows.
The dump follower adds to both.
It holds dump 4.7 mV above vctrl at 1.0 V and 7.2 mV below it at 1.8 V, because the drain voltages of its input pair and of its loads move apart with vctrl (at 1.8 V the input device has 0.44 V across it and its load mirror 0.58 V).
With dump driven from vctrl by an ideal source (runs ideal10 and ideal18) the held in-phase charge is +0.66 fC and -0.65 fC (+7.9 and -8.1 ps), so the follower adds +0.19 fC at 1.0 V and -0.70 fC at 1.8 V.

The held deck removes the ripple of vctrl within the cycle as well as its drift.
A deck that keeps the filter and holds ref and fb in phase for 40 cycles shows where the in-phase charge goes once the enable step has decayed, after about 25 cycles.

.. list-table::
   :header-rows: 1

   * - end
     - in-phase cycles 6, 8 and 14 of the testbench
     - settled, filter kept
     - vctrl held
     - run of the settled figure
   * - 1.0 V
     - +0.961, +0.814, +0.448 fC
     - +0.617 fC (vctrl 1.0066 V, rising 0.04 mV a cycle on C1)
     - +0.848 fC
     - build/pumpwork/diag/long_base_10
   * - 1.8 V
     - +0.605, +0.359, -0.104 fC
     - +0.025 fC (vctrl 1.8034 V)
     - -1.350 fC
     - build/pumpwork/diag/long_base_18

With the slope of the held deck the settled charges are +7.7 ps at 1.0 V and +0.3 ps at 1.8 V.
The settled and held figures differ by 0.23 fC at 1.0 V and 1.38 fC at 1.8 V, so the ripple of vctrl on 0.31 pF takes part in the balance.
The testbench's three in-phase cycles fall inside the decay and give +11.46 and +4.89 ps at the two ends.

Changes tried
-------------

Each change was run first on copies of the testbench's own rendered ss_hot decks with only the cell changed (``ngspice -b pump_offset.sp`` in build/pumpwork/diag/<run>, lock band 42), which give the testbench's ladder figures exactly, and then where noted through the testbench.
The held figures come from the same decks with 1 nF from vctrl to ground.

1. The down vctrl gate's last pmos, which sets the in-phase balance, was widened from 9.5 to 10.25 um:

   ``XMdvB4 gd_v b_dv vcc vcc sg13_hv_pmos w=10.25u l=0.45u ad=3.485p as=3.485p pd=21.18u ps=21.18u``

   A scratch run at 12 um had given -10.6 and -24.4 ps (runs b12_10 and b12_18), and 10.25 um was interpolated to centre the two ends.

2. On top of the first change, the dump follower's loads were doubled, so their lower gate voltage lifts fmir and the input device keeps more drain voltage at vctrl 1.8 V:

   ``XMFL1 fmir fmir vcc vcc sg13_hv_pmos w=24u l=1.5u ad=8.16p as=8.16p pd=48.68u ps=48.68u m=2``

   ``XMFL2 dump fmir vcc vcc sg13_hv_pmos w=24u l=1.5u ad=8.16p as=8.16p pd=48.68u ps=48.68u m=2``

   With vctrl held, dump then sits about 4.5 mV below vctrl at 1.8 V instead of about 7 mV.

.. list-table::
   :header-rows: 1

   * - pump
     - corner, band
     - offset_low_ps
     - offset_high_ps
     - slope_low_ua, slope_high_ua
     - held offsets
     - run
   * - as found
     - ss_hot, 42
     - +11.46
     - +4.89
     - 64.6, 58.7
     - +10.5, -16.6 ps
     - build/pump_ss_hot; diag/hold10, hold18
   * - change 1
     - ss_hot, 42
     - +4.65
     - -4.39
     - 64.3, 58.8
     - +5.0, -22.8 ps
     - build/pumpwork/dv1025_ss_hot; diag/b1025_h10, b1025_h18
   * - change 1
     - tt, 18
     - -6.87
     - -9.83
     - 48.1, 47.2
     -
     - build/pumpwork/dv1025_tt
   * - change 1
     - ff_cold, 4
     - -5.74
     - +0.17
     - 44.1, 41.8
     -
     - build/pumpwork/dv1025_ff_cold
   * - change 2 alone
     - ss_hot, 42
     - +12.42
     - +9.54
     - 65.1, 59.1
     - +11.4, -12.8 ps
     - diag/fl2_10, fl2_18; diag/fl2_h10, fl2_h18
   * - changes 1 and 2
     - ss_hot, 42
     - +5.65
     - +0.22
     - 64.7, 59.2
     - +6.0, -19.1 ps
     - build/pumpwork/fl2_ss_hot; diag/c1fl2_h10, c1fl2_h18
   * - changes 1 and 2
     - tt, 18
     - -5.71
     - -8.79
     - 48.5, 47.4
     -
     - build/pumpwork/fl2_tt
   * - changes 1 and 2
     - ff_cold, 4
     - -4.53
     - +0.88
     - 44.6, 42.0
     -
     - build/pumpwork/fl2_ff_cold

The testbench runs were ``signoff sim signoff/solidquad.toml pump --corner C -j 1 --out build/pumpwork/<run>``.
off_charge_fc stayed at 0.028 fC at ss_hot, 0.023 fC at tt and 0.019 fC at ff_cold with both changes, and the static currents within 0.4 % of each other at vmid.
Both changes are kept.
The worst figure of the static_offset row over the three corners is 8.79 ps at tt's 1.8 V end, and ss_hot has 4.35 ps of margin.

Open points
-----------

The static_offset row is met on the testbench at the three corners, but the testbench does not measure the offset the loop sees.
Its reading moves with the decay of the enable step, so a filter with a smaller C2 or a larger R shifts it without any change in the pump.
A ladder that starts after vctrl has settled (about 25 cycles after the enable at ss_hot on the wider filter), or that reads each step's charge from the settled change of vctrl on C1, would remove that dependence, and the static_offset row should then be checked again at every corner.
The held and settled decks disagree by 1.38 fC at ss_hot's 1.8 V end, so the ripple of vctrl within the cycle takes part in the balance, and the loop bench's lock at ss_hot is the check that remains.
With vctrl held, the first change moves ss_hot's 1.8 V end from -16.6 to -22.8 ps and the second brings it back to -19.1 ps, so the balance that centres the testbench's reading is not the one that centres the held figures.
The settled deck was run on the pump as found only.
The follower's offset still moves with vctrl, and a follower whose input pair and loads see matched drain voltages would shrink the spread between the ends, as an ideal follower did in the earlier work (Static offset of the pump at the ends of vctrl, section Open points).

Ladder read after the enable has settled
----------------------------------------

The testbench now waits out the enable step before its ladder.
It fits R, C1 and C2 to the filter's impedance at the corner (the fit the loop bench's model uses) and holds ref and fb in phase for 3 + ceil(8 tau / T) cycles after cp_en rises, where tau = R C1 C2 / (C1 + C2) and T is the reference period.
The three cycles are those the two disabled drivers need to relax their diode nodes.
The voltage across R is sampled 0.64 ns ahead of the ref edges of the last waiting cycle and the first ladder cycle, and what is left of the step is taken from their difference with a decay ratio a cycle at 1.5 tau, because the pump's own output capacitance lies beside C2 and lengthens the decay (0.76 a cycle was measured at ss_hot against 0.70 for the filter alone).
The testbench fails if more than 0.2 mV is left, which at about 0.03 fC a millivolt is under 0.1 ps of offset.
On the first runs below the check would have found 18 mV (1.0 V) and 29 mV (1.8 V) left at the old fifth cycle, and it finds under 0.1 mV at the ladder.
The runs with cp_en low keep the five-cycle wait, since they carry no enable step.
The slope fit and the offset (mean in-phase charge over the slope, three in-phase cycles) are unchanged.
The bench runs two ngspice processes at a time, and its time-out is 15 minutes, because the first ss_hot run reached the 10-minute time-out in its cp_en-low runs.

The runs were made with ``signoff sim signoff/solidquad.toml pump --corner C -j 2 --out build/<run>`` in a scratch export of commit 09bcdae (the revised ring with the wider loop's filter) carrying the new testbench and the cp of each row.
Its cells are those of commit c5984bd, which put the node followers and the wider filter back after the merge 7baf65f had dropped them (the pump testbench stops at 7baf65f with "the schematic of ring has no .subckt ring_follower").
Every figure below is from the schematic.

.. list-table::
   :header-rows: 1

   * - pump
     - corner, band
     - fitted filter, wait
     - offset_low_ps
     - offset_high_ps
     - slope_low_ua, slope_high_ua
     - off_charge_fc
     - run
   * - changes 1 and 2 (XMdvB4 10.25 um)
     - ss_hot, 42
     - 53.6 k, 16.56 pF, 0.339 pF, 26 cycles
     - +2.36
     - -5.62
     - 65.98, 61.62
     - none, stopped at the 10-minute time-out
     - build/settled_ss_hot
   * - changes 1 and 2
     - tt, 18
     - 47.7 k, 15.06 pF, 0.309 pF, 22 cycles
     - -7.40
     - -11.73
     - 48.94, 48.22
     - 0.023
     - build/settled_tt
   * - changes 1 and 2
     - ff_cold, 4
     - 42.6 k, 13.55 pF, 0.280 pF, 18 cycles
     - -4.56
     - -0.75
     - 44.58, 42.31
     - 0.019
     - build/settled_ff_cold

Read after the decay, the pump of the two changes misses the static_offset row at tt's 1.8 V end (11.73 ps against 10), because the decaying reading had added up to 5.8 ps at every end (2.9 ps at tt's 1.8 V end).
The two settled in-phase cycles agree within 0.002 fC at every end.
The in-phase cycle inside the ladder, which follows the negative steps, reads 0.12 to 0.21 fC lower (-0.460 against -0.313 fC at tt's 1.0 V end), because those steps leave vctrl a few millivolts low, and the offset keeps it in its mean of three.

Changes tried on the settled reading
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each change was run on copies of the testbench's own ladder decks of the runs above with only the cell changed (``ngspice -b pump_offset.sp`` in build/work/<change>_<corner>_<end>), which give the testbench's ladder figures exactly.
dump less vctrl is its mean over the cycle ahead of the first ladder cycle.

.. list-table::
   :header-rows: 1

   * - change on changes 1 and 2
     - corner
     - offset_low_ps
     - offset_high_ps
     - slope_low_ua, slope_high_ua
     - dump less vctrl
     - run
   * - XMdvB4 back to 9.5 um
     - tt
     - -3.70
     - -6.99
     - 49.24, 48.03
     - +5.86, -2.03 mV
     - dv95_tt
   * - XMdvB4 back to 9.5 um
     - ss_hot
     - +9.36
     - +3.80
     - 66.23, 61.32
     - +5.70, -4.80 mV
     - dv95_ss_hot
   * - follower loads 48/3 um, m=2
     - tt
     - not run
     - -12.19
     - 48.48 at 1.8 V
     - -2.00 mV at 1.8 V
     - fla_tt
   * - follower input pair 80/2 um
     - tt
     - not run
     - -19.72
     - 41.18 at 1.8 V
     - -0.84 mV at 1.8 V
     - fin_tt

The gate skew moves both corners the same way, by 3.7 to 4.7 ps at tt and 7.0 to 9.4 ps at ss_hot for 0.75 um of XMdvB4, so no width puts both tt's 1.8 V end and ss_hot's 1.0 V end within 7 ps.
Longer follower loads leave dump's offset at tt's 1.8 V end where it was and move the charge by -0.46 ps.
A longer input pair brings dump within 0.84 mV of vctrl, but its gate adds capacitance to vctrl, which takes the in-phase charge 0.25 fC lower and the slope 15 % lower, so neither follower change is kept.
The follower's offset is not what sets tt's 1.8 V end.

XMdvB4 was set to 9.75 um, interpolated between 9.5 and 10.25 um so that ss_hot's 1.0 V end and tt's 1.8 V end share the skew's spread, leaning toward ss_hot, where the loop bench's settling run on the first loop showed a mean error of +15 ps.

``XMdvB4 gd_v b_dv vcc vcc sg13_hv_pmos w=9.75u l=0.45u ad=3.315p as=3.315p pd=20.18u ps=20.18u``

.. list-table::
   :header-rows: 1

   * - pump
     - corner, band
     - offset_low_ps
     - offset_high_ps
     - slope_low_ua, slope_high_ua
     - off_charge_fc
     - run
   * - XMdvB4 9.75 um, follower loads m=2
     - ss_hot, 42
     - +7.02
     - +0.65
     - 66.15, 61.43
     - 0.028
     - build/dv975_ss_hot
   * - XMdvB4 9.75 um, follower loads m=2
     - tt, 18
     - -4.50
     - -8.61
     - 49.15, 48.08
     - 0.023
     - build/dv975_tt
   * - XMdvB4 9.75 um, follower loads m=2
     - ff_cold, 4
     - -4.52
     - +0.88
     - 44.67, 42.24
     - 0.019
     - build/dv975_ff_cold

The remaining step across R was under 0.09 mV at every end, and a run at tt in this branch's own tree (build/branch_tt) gave the same figures.
The static_offset row is met at the three corners, with its worst at tt's 1.8 V end (8.61 ps), and off_charge is unchanged.

Open points on the settled reading
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The room of about 7 ps is not reached at tt's 1.8 V end (8.61 ps) and only just at ss_hot's 1.0 V end (7.02 ps).
These two ends lie 15.6 ps apart, and the gate skew moves ss_hot about twice as far as tt, so the spread has to shrink in the pump itself.
What remains to try is the current mismatch of the up source at the 1.0 V end (0.34 fC at ss_hot, from its 0.4 V more across source and cascode), through source cascodes or a matched drain voltage, and the corner dependence of the gate chain's skew.
The loop bench's model takes its Icp from the same ladder, which now waits 18 to 26 cycles instead of 5, and the model bench was not run with it.
