Pump offset at 100 uA
=====================

The wider loop needs about 100 uA of pump current at ss_hot, which is four tail units in the ring's pump copy (ring_pump_copy).
With four units and the pump as it stood, the pump testbench at ss_hot gave -16.25 and -26.58 ps of static offset at the 1.0 and 1.8 V ends, against at most 10 ps (Loop filter for the wider loop, section Pump copy ratio).
With three units (about 74 uA) the same ends gave +6.26 and -0.40 ps.
Every figure in this note is from the schematic.

Runs
----

The scratch runs are copies of the testbench's own rendered ladder decks with only the cp and the copy changed, run as ``ngspice -b pump_offset.sp`` in build/diag/<run> of the worktree.
They give the testbench's ladder figures exactly (run base4 gives back -16.25 and -26.58 ps).
The ss_hot decks come from the four-unit testbench run (lock band 45, 26 cycles of wait), and the tt and ff_cold decks from the clean-clone run at 5ccfe4c (lock bands 20 and 5, 22 and 18 cycles).
The copies of the split runs carry zero-volt sources at the drains of the four switches and of the follower's output pair, and the up and down windows below are each switch's charge into vctrl in the in-phase cycle over the static current through its dump twin just ahead of the edge.

Cause
-----

The offset does not come from the dump follower.
Its tail (XMFT) is 1.2 times the pump current, not a fixed 60 uA, because its reference (XMPF) is a fifth of the pump's pmos reference.
At four units the follower's output devices carried 38 to 64 uA each through the in-phase cycle, so neither side ran out.
The static currents stay within 1.4 % of each other at both ends, which is under 10 ps of the offset.

The up window shrinks with the pump current and the down window does not.

.. list-table:: ss_hot, pump as it stood (split runs)
   :header-rows: 1

   * - copy, end
     - static up, down (uA)
     - up window (ps)
     - down window (ps)
     - offset (ps)
     - run
   * - three units, 1.0 V
     - 74.85, 74.19
     - 687.5
     - 686.9
     - +6.26
     - split3_1.0
   * - three units, 1.8 V
     - 74.29, 74.43
     - 685.0
     - 683.2
     - -0.40
     - split3_1.8
   * - four units, 1.0 V
     - 97.77, 96.46
     - 666.6
     - 689.8
     - -16.25
     - split4_1.0
   * - four units, 1.8 V
     - 96.54, 96.96
     - 665.7
     - 685.2
     - -26.58
     - split4_1.8

The gate drivers take their keep-alive (XMxxKA) and bleed (XMxxKB) currents from ibias, so their edges move with the pump current.
The keep-alive is mirrored eight times by each shifter's output pmos, which then fights the pull-down during the pulldown phase.
In the up pair that phase is the vctrl switch's turn-on, and the dump switch's turn-off is the mirror phase.
A larger ibias therefore delays the fall of gu_v and hastens the rise of gu_d.
At the 1.8 V end gu_v fell at 993 ps after the ref edge with three units and 1006 ps with four, while gu_d rose at 1008 and 983 ps, so at four units both up switches are off for about 23 ps and the up current parks on tail_up (2.05 V against 2.00 V).
In the down pair the two drivers move in opposite senses and the overlap of about 260 ps keeps the down window within 5 ps.

A run with the keep-alive and bleed devices of all four drivers fed from a bench source of 74.3 uA through their own diode, the pump itself still on four units, confirms the cause (runs k4_1.0 and k4_1.8).
The windows came back to 681.6 and 682.3 ps at 1.0 V, and the offsets to +7.56 and -5.20 ps.
The cp has no other reference than ibias, so the fix has to make the drivers less sensitive to it.

Changes tried
-------------

Every row is on four units unless it names the copy.
3.6 units is XI4 at 24 um against XI3 at 20 um.

.. list-table:: Offsets at the two ends (ps), scratch ladder runs
   :header-rows: 1

   * - change
     - ss_hot 1.0, 1.8 V
     - tt 1.0, 1.8 V
     - ff_cold 1.0, 1.8 V
     - runs
   * - keep-alive 0.5/2 um
     - +7.59, -5.03
     - -7.99, -12.06
     - -8.11, -3.93
     - ka05_s4, ka05c4
   * - keep-alive 0.5/2 um, 3.6 units
     - +9.50, -0.06
     - -8.20, -12.34
     - -7.15, -1.93
     - ka05_s36, ka05_t36, ka05_f36
   * - keep-alive 0.5/2 um, three units
     - not run
     - not run, -10.90
     - not run
     - ka05c3
   * - keep-alive 0.5/4 um, 3.6 units
     - +1.33, -0.21
     - -15.43, -7.13
     - -8.13, not run
     - ka025
   * - keep-alive 0.5/2 um, up switches 16 um, 3.6 units
     - +14.19, +28.79
     - -2.38, +3.24
     - +3.07, +73.38
     - sw16
   * - keep-alive 0.5/2 um, up-pair last inverters 8/2 um, 3.6 units
     - +2.39, +9.38
     - -9.90, -16.44
     - -6.99, +22.59
     - sk
   * - keep-alive 0.65/2 um, XMdvB4 9.3 um
     - +7.31, -4.16
     - -3.81, -6.68
     - -5.39, -2.61
     - v1

Halving the keep-alive removes most of the current dependence at ss_hot but moves tt the other way, so tt's 1.8 V end misses.
The narrower skew of XMdvB4 moves ss_hot about twice as far as tt, so it cannot center the halved keep-alive on its own.
The keep-alive at 0.65 um with XMdvB4 at 9.3 um was chosen from the rows above as a linear estimate that takes about a third of the halving's shift back at ss_hot and moves tt by the skew, and the run put the six ends within 7.4 ps.
Wider up switches lengthen the up window at the 1.8 V end far more at ss_hot and ff_cold than at tt, and a harder skew of the up pair does the same, so neither is kept.
The longer keep-alive (0.5/4 um) shifts tt's two ends in opposite directions, which shows that the keep-alive's capacitance on d takes part as well as its current.

Kept
----

The keep-alive devices of all four drivers are 0.65/2 um (about ibias/18) and XMdvB4 is 9.3 um.

.. list-table:: Kept pump on four units (scratch ladder runs v1)
   :header-rows: 1

   * - corner, end
     - static up, down (uA)
     - in-phase charge (fC)
     - slope (uA)
     - offset (ps)
   * - ss_hot, 1.0 V
     - 97.76, 96.52
     - +0.644
     - 88.11
     - +7.31
   * - ss_hot, 1.8 V
     - 96.08, 96.96
     - -0.320
     - 76.99
     - -4.16
   * - tt, 1.0 V
     - 69.48, 69.29
     - -0.248
     - 65.10
     - -3.81
   * - tt, 1.8 V
     - 69.41, 69.40
     - -0.429
     - 64.27
     - -6.68
   * - ff_cold, 1.0 V
     - 49.89, 49.86
     - -0.298
     - 55.35
     - -5.39
   * - ff_cold, 1.8 V
     - 49.86, 49.88
     - -0.141
     - 54.21
     - -2.61

The testbench runs on the netlists of this change are listed under Testbench runs.

Open points
-----------

ss_hot's 1.0 V end keeps most of its offset in the static currents, with the up source 1.3 % above the down sink, because the up source's cascode (XMUPC, 0.5 um) holds up_s poorly and up_s moves by 0.18 V over the two ends.
A source whose current does not follow tail_up would take about 8 ps off that end and give the skew room to center tt.
The drivers' edges still depend on ibias through the keep-alive, the bleed devices and ncas, so the balance is centred for one copy ratio.
On a copy of 3.64 units (XI3 at 22 um) the testbench's ladders at ss_hot read +12.30 ps at 1.0 V and +3.53 ps at 1.8 V (build/runs/pump_ss_hot, stopped after its ladders), about 0.55 ps more for each microampere less of pump current.

Testbench runs
--------------

The pump testbench on the kept pump and four units met both rows at the three corners (``signoff sim signoff/solidquad.toml pump --corner C -j 1 --out build/runs/pump4_C``, schematic).

.. list-table::
   :header-rows: 1

   * - corner, band
     - offset_low_ps, offset_high_ps
     - slope_low_ua, slope_high_ua
     - static_up_ua, static_down_ua
     - off_charge_fc
   * - ss_hot, 45
     - +7.30, -4.15
     - 88.11, 76.99
     - 97.69, 96.98
     - 0.028
   * - tt, 20
     - -3.81, -6.68
     - 65.10, 64.28
     - 69.49, 69.45
     - 0.023
   * - ff_cold, 5
     - -5.39, -2.61
     - 55.35, 54.21
     - 49.90, 49.93
     - 0.019

The testbench's figures agree with the scratch runs v1 to 0.01 ps.

