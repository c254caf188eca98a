Loop filter for the wider loop
==============================

The wider loop's filter was R = 48 k of rppd in series with C1 = 15 pF of cap_cmim, with C2 = 0.31 pF at vctrl (0.24 pF of cap_cmim, the rest from the preset switch, the resistor's end and the vctrl wire). At tt the zero sits near 220 kHz and the pole near 11 MHz. The closed-loop bandwidth at tt is about 4.9 MHz at 7.46 uA GHz/V of Icp Kvco, and 4.39 MHz on the present ring, which gives 6.76 uA GHz/V. The model testbench (``python3 benches/loop.py model``) fits R, C1 and C2 from the filter's impedance at each corner, and prints bandwidth and peaking at the lock point and at the two ends of the window that band search can leave, with Icp Kvco at each point against the design's 7.5 uA GHz/V at tt (50 uA x 150 MHz/V).

.. list-table:: Fitted filter
   :header-rows: 1

   * - corner
     - R (kohm)
     - C1 (pF)
     - C2 (pF)
   * - tt
     - 47.7
     - 15.06
     - 0.309
   * - ss_hot
     - 53.6
     - 16.56
     - 0.339
   * - ff_cold
     - 42.6
     - 13.55
     - 0.280

What was seen
-------------

The plan's values (about 51 k, 12.4 pF and 0.31 pF) give about 5.3 MHz at tt's lock point. ff_cold's lock point carries 1.12 times the design's Icp Kvco with R 11% low, and the other ring under design may move Icp Kvco at tt by up to 5%, so the plan's values leave little room under 5.7 MHz there. A first cut at 47 k, 12.4 pF and 0.31 pF met both rows at ss_hot and ff_cold, but its peaking at ff_cold's low window end, where Icp Kvco is 0.72 of the design value, was 0.95 dB against the plan's 0.9 dB.

.. list-table:: First cut, 47 k, 12.4 pF, 0.31 pF (schematic, model of block runs)
   :header-rows: 1

   * - run
     - Icp Kvco at low, lock, high point (uA GHz/V)
     - bandwidth at the three points (MHz)
     - peaking at the three points (dB)
   * - ``signoff sim signoff/solidquad.toml model --corner ss_hot -j 1 --out build/modelwork/m_ss_hot``
     - 6.09, 6.28, 6.14 (0.81, 0.84, 0.82 of the design value)
     - 4.43, 4.59, 4.47
     - 0.53, 0.52, 0.53
   * - ``signoff sim signoff/solidquad.toml model --corner ff_cold -j 1 --out build/modelwork/m_ff_cold``
     - 5.41, 8.38, 7.82 (0.72, 1.12, 1.04)
     - 2.94, 4.69, 4.35
     - 0.95, 0.69, 0.72

Cause
-----

Peaking rises as the loop gain falls, because the unity-gain frequency then moves toward the zero. Kvco at ff_cold falls from 179 MHz/V at the lock point to 116 MHz/V at the low end of the window (vctrl 1.05 V), so that point sets the peaking, while the lock point sets the bandwidth.

Fix
---

C1 is raised to 15 pF, which moves the zero to about fc/16, and R to 48 k, which brings tt back near 5 MHz. The rows at ss_hot and ff_cold were not run again on this filter. The figures below take the block results of the two runs above (Icp, Kvco at the three points, N) with R, C1 and C2 fitted from the new filter by the model bench's own filter deck at each corner's header, through the model bench's own arithmetic. That arithmetic gives back the runs' figures exactly on the first cut's fitted values.

.. list-table:: 48 k, 15 pF, 0.31 pF, from the runs above with the new filter's fit (calculation)
   :header-rows: 1

   * - corner
     - bandwidth at low, lock, high point (MHz)
     - peaking at the three points (dB)
   * - ss_hot
     - 4.54, 4.70, 4.58
     - 0.43, 0.42, 0.43
   * - ff_cold
     - 2.96, 4.78, 4.43
     - 0.78, 0.56, 0.59

The model bench at tt ran on this filter (``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/modelwork/m_tt``): lock band 22 at vctrl 1.442 V, Icp 53.5 uA, Icp Kvco 6.47, 6.76 and 6.73 uA GHz/V at the low, lock and high point (0.86, 0.90 and 0.90 of the design value), bandwidth 4.18, 4.39 and 4.36 MHz, peaking 0.52, 0.51 and 0.51 dB. The printed figures are 4.39 MHz and 0.52 dB.

The loop bench at tt ran once on this filter (``signoff sim signoff/solidquad.toml loop --corner tt -j 1 --out build/modelwork/loop_tt``, 30.4 minutes of wall time, 76.9 CPU-minutes). The settling run agrees with the model within 9.75% of the step (model_error_pct), holds its last 64 cycles at 11.4 to 15.6 ps with 16 ring cycles in each, and gives a spur of -72.2 dBc. The whole-deck runs count 16 ring cycles a reference cycle with correcting charge (locked 1), and power_mw is 30.68. The loop bench was not run at ss_hot or ff_cold on this filter.

Margin for the ring in design
-----------------------------

The ring that is being redesigned for lower noise is to hold Icp Kvco at tt's lock point within 5% of 56.7 uA x 131.6 MHz/V (7.46 uA GHz/V), which is 1.10 times the 6.76 uA GHz/V that the run above measured on the present ring. Scaling Icp of the three runs by 1.10 times 0.95 to 1.05, with the spread between the corners kept as it is today (ss_hot's lock point 0.93 and ff_cold's 1.24 of tt's), gives the following in the model bench's arithmetic (a calculation, not a run).

.. list-table::
   :header-rows: 1

   * - corner
     - largest bandwidth (MHz)
     - largest peaking (dB)
   * - tt
     - 4.63 to 5.17
     - 0.51 to 0.47
   * - ss_hot
     - 4.94 to 5.49
     - 0.42 to 0.39
   * - ff_cold
     - 5.04 to 5.64
     - 0.75 to 0.70

ff_cold's lock point then comes within 0.06 MHz of the 5.7 MHz target. A ring that widens today's spread between the corners needs R lowered in proportion.

Filter resistor fault
---------------------

faults/filter_resistor.patch draws the resistor at a quarter of its length (about 12 k). Applied to a copy of the branch under build/faultcopy, the model bench at tt (``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/fault_tt`` in that copy) printed peaking_db 3.55 and bandwidth_mhz 1.58, so the peaking row fails as intended. The run was stopped after those figures, during its jitter part, which the fault does not bear on.

Not kept
--------

The pump testbench's charge slope depends on the filter, because vctrl moves further during each pulse on the smaller C1. On this filter and the first loop's ring the slope at ss_hot fell from 77.2 to 64.6 uA on a copy of 76.2 uA, and the static offset rose from 9.90 to 10.28 ps, over the project's 10 ps row (``signoff sim signoff/solidquad.toml pump --corner ss_hot -j 1 --out build/pump_ss_hot``, schematic, scratch run in the worktree build/wt/safe). The offsets at tt and ff_cold were 5.10 and 6.24 ps. cells/loop_filter.sp therefore keeps R = 34 k, C1 = 28 pF and C2 = 0.7 pF until the pump's offset at ss_hot has room for the wider loop, and the figures above stand as the record of this attempt.

Pump copy ratio
---------------

On the revised ring with this filter the model bench gave 4.13, 4.23 and 2.48 MHz at tt, ss_hot and ff_cold, because Icp Kvco at the lock point was 0.85, 0.72 and 0.96 of the design's 7.5 uA GHz/V (clean-clone run at 5ccfe4c, model bench). This attempt raises the ring's pump copy (ring_pump_copy) from three tail units to four (XI1 m=4). It was made on a side branch and is not in the main netlists. XI2, XI3 and XI4 keep their sizes, because at tt the copy's unit drains sit at 0.47 V on a vbn of 0.39 V and the fold node at 1.38 V (the copy deck of the run below), which leaves every device saturated.

The model bench at tt (``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/m4_tt`` in the side branch's working tree build/wt/h-v4, schematic, 20.0 CPU-minutes and 9.6 minutes of wall time) found lock band 20 at vctrl 1.353 V, with the same Kvco as the clean-clone run.

.. list-table:: Four tail units at tt (schematic, model of block runs, build/m4_tt)
   :header-rows: 1

   * - point
     - vctrl (V)
     - Kvco (MHz/V)
     - Icp Kvco (uA GHz/V)
     - ratio to the design value
     - bandwidth (MHz)
     - peaking (dB)
   * - low
     - 1.038
     - 109.0
     - 7.50
     - 1.000
     - 4.93
     - 0.47
   * - lock
     - 1.353
     - 121.7
     - 8.38
     - 1.117
     - 5.56
     - 0.43
   * - high
     - 1.752
     - 112.6
     - 7.76
     - 1.034
     - 5.11
     - 0.46

Icp is 68.9 uA against 52.7 uA with three units, on a copy of 69.4 uA. The printed figures are 5.56 MHz and 0.47 dB. Across the window Icp Kvco at tt moves from 0.77 to 0.85 of the design value to 1.00 to 1.12, because the copy ratio scales every point alike and leaves the spread as it was.

.. list-table:: Jitter at tt, 10 kHz to 40 MHz (schematic, model bench estimate)
   :header-rows: 1

   * - source
     - three units, clean-clone run (ps)
     - four units, build/m4_tt (ps)
   * - ring nodes
     - 3.99
     - 3.46
   * - bias and band dac
     - 1.30
     - 1.10
   * - replica
     - 1.30
     - 0.99
   * - pump
     - 0.35
     - 0.33
   * - filter
     - 0.16
     - 0.14
   * - pfd, divider and reference floors, each
     - 0.10
     - 0.12
   * - total
     - 4.42
     - 3.78

The wider loop removes more of the ring's and the bias's noise than the larger pump adds, so the total falls by 0.64 ps and the pump's own share falls slightly, because its noise current grows more slowly than Icp. The figure of merit is -213.1 dB on 34.5 mW of the whole deck. The 3.5 ps stretch is still missed.

The pump bench at ss_hot (``signoff sim signoff/solidquad.toml pump --corner ss_hot -j 2 --out build/p4_ss_hot``, schematic, 843 CPU-seconds) found lock band 45 at 1.422 V and misses the static_offset row.

.. list-table:: Pump at ss_hot with four tail units (schematic, pump bench, build/p4_ss_hot)
   :header-rows: 1

   * - vctrl end
     - in-phase charge (fC)
     - slope (uA)
     - offset (ps)
   * - 1.0 V
     - -1.456
     - 89.58
     - -16.25
   * - 1.8 V
     - -2.225
     - 83.70
     - -26.58

The static currents are 97.7 uA up and 97.0 uA down, and off_charge_fc is 0.028. With three units the clean-clone run gave 6.26 ps at ss_hot's worst end, so the offset has grown about fourfold for a third more current. The in-phase charge grows far faster than the current, which points at a part of the cp that runs out of headroom or speed near 100 uA rather than at the static balance. The cp was left as it is, and this attempt did not look further into it.

The model bench at ff_cold (``signoff sim signoff/solidquad.toml model --corner ff_cold -j 1 --out build/m4_ff_cold``, schematic, 8.5 CPU-minutes) found lock band 5 at vctrl 1.362 V. Icp is 58.3 uA against 47.0 uA with three units, on a copy of 49.9 uA. The printed figures are 5.13 MHz and 0.76 dB, against 2.48 MHz and 0.89 dB with three units.

.. list-table:: Four tail units at ff_cold (schematic, model of block runs, build/m4_ff_cold)
   :header-rows: 1

   * - point
     - vctrl (V)
     - Kvco (MHz/V)
     - Icp Kvco (uA GHz/V)
     - ratio to the design value
     - bandwidth (MHz)
     - peaking (dB)
   * - low
     - 1.000
     - 96.7
     - 5.63
     - 0.751
     - 3.10
     - 0.76
   * - lock
     - 1.362
     - 153.0
     - 8.91
     - 1.189
     - 5.13
     - 0.53
   * - high
     - 1.765
     - 143.8
     - 8.38
     - 1.117
     - 4.78
     - 0.56

What it means
^^^^^^^^^^^^^

Four units bring the loop to 5.56 MHz at tt's lock point and 5.13 MHz at ff_cold's, both under the plan's 5.7 MHz but tt about 11% over its 5 MHz, with peaking under 0.8 dB at every point run and the jitter at tt down to 3.78 ps. ss_hot's model was not run. Scaling its clean-clone window (0.72 to 0.76 of the design value and at most 4.23 MHz on 72.0 uA) by the pump bench's slope there (86.6 uA) gives about 0.87 to 0.91 and at most 5.1 MHz, a calculation and not a run. The spread across the window is unchanged, so ff_cold's low end (0.75) still sets its peaking. The static_offset row fails at ss_hot by a wide margin (26.6 ps against 10), so the larger copy is not usable with the present cp. The attempt stays on its side branch, and the netlists of the main line keep three units. A copy ratio between three and four (for example seven half-width units) would aim tt at 5 MHz, but the cp must first carry about 100 uA at ss_hot without the growth of in-phase charge seen here.

Pump copy with the revised drivers
----------------------------------

The pump's drivers were revised so that it holds its static offset at about 100 uA (Pump offset at 100 uA).
Their keep-alive devices are smaller, and the charge slope that the model takes as Icp is 1.2 % lower on the same copy than with the earlier drivers (68.0 against 68.9 uA at tt).
The copy was first run at four tail units and then set by the fold ratio.

The model bench at tt with four units (``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/runs/model_tt``, schematic, 21.4 CPU-minutes) found lock band 20 at vctrl 1.353 V, with the same Kvco as before.
Icp is 68.0 uA on a copy of 69.4 uA.

.. list-table:: Four tail units, revised drivers (schematic, model of block runs)
   :header-rows: 1

   * - corner, point
     - vctrl (V)
     - Icp Kvco (uA GHz/V)
     - ratio to the design value
     - bandwidth (MHz)
     - peaking (dB)
   * - tt, low
     - 1.038
     - 7.41
     - 0.988
     - 4.86
     - 0.47
   * - tt, lock
     - 1.353
     - 8.28
     - 1.104
     - 5.49
     - 0.44
   * - tt, high
     - 1.752
     - 7.66
     - 1.021
     - 5.04
     - 0.46
   * - ss_hot, low
     - 1.118
     - 7.05
     - 0.940
     - 5.30
     - 0.39
   * - ss_hot, lock
     - 1.422
     - 6.88
     - 0.917
     - 5.17
     - 0.39
   * - ss_hot, high
     - 1.682
     - 7.23
     - 0.964
     - 5.45
     - 0.38
   * - ff_cold, low
     - 1.000
     - 5.53
     - 0.737
     - 3.04
     - 0.77
   * - ff_cold, lock
     - 1.362
     - 8.75
     - 1.167
     - 5.02
     - 0.54
   * - ff_cold, high
     - 1.765
     - 8.22
     - 1.096
     - 4.68
     - 0.56

At tt the printed figures are 5.49 MHz and 0.47 dB, jitter_ps is 3.81 and the figure of merit -213.0 dB on 34.5 mW of the whole deck (build/runs/model_tt).
At ff_cold (``signoff sim signoff/solidquad.toml model --corner ff_cold -j 1 --out build/runs/model_ff_cold``, 8.7 CPU-minutes) the lock band is 5 at vctrl 1.362 V, Icp is 57.2 uA on a copy of 49.9 uA, and the printed figures are 5.02 MHz and 0.77 dB.
At ss_hot (``signoff sim signoff/solidquad.toml model --corner ss_hot -j 1 --out build/runs/model_ss_hot``, 15.7 CPU-minutes) the lock band is 45 at vctrl 1.422 V, Icp is 91.2 uA on a copy of 98.4 uA, and the printed figures are 5.45 MHz and 0.39 dB.
Every point of the three corners lies under the plan's 5.7 MHz, with peaking under 0.8 dB.
Icp Kvco across the window is 0.99 to 1.10 of the design value at tt, 0.92 to 0.96 at ss_hot and 0.74 to 1.17 at ff_cold, so ff_cold's spread is as wide as before and its low end still sets its peaking.
The spread was not worked on.
tt's lock point lies 10 % over the plan's 5 MHz.
A fold of XI3 at 22 um against XI4 at 20 um (3.64 units) scales every point's Icp by 0.909, which would give about 5.0 MHz there (a calculation from the run above).
On that copy the pump testbench's ladders at ss_hot gave +12.30 ps at 1.0 V and +3.53 ps at 1.8 V, on slopes of 80.6 and 71.0 uA (``signoff sim signoff/solidquad.toml pump --corner ss_hot -j 1 --out build/runs/pump_ss_hot``, schematic, stopped after its ladders and read from their waveforms with the testbench's own arithmetic), so ss_hot's 1.0 V end misses the static_offset row.
The revised drivers are centred for four units, and at ss_hot the offset rises by about 0.55 ps for each microampere the pump current falls, because the drivers' edges still follow ibias (Pump offset at 100 uA, section Open points).
The copy stays at four units (XI1 m=4, XI3 and XI4 at 20 um).

Merged netlists at tt
---------------------

The pump copy of four tail units and the revised drivers were then merged with the band dac at twice its current and with the Kvco measure of one run a side (loaded_ring.kvco), which reads Kvco at tt's lock point about 12% lower than the measure of the runs above. The model bench at tt (``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/s17_model_tt``, schematic, 25.8 CPU-minutes) found lock band 21 at vctrl 1.381 V, Kvco 99.2, 106.8 and 110.4 MHz/V at the window's low end, lock point and high end, and Icp 68.0 uA. The bandwidth at the lock point is 4.93 MHz with 0.51 dB of peaking, and Icp Kvco is 0.90, 0.97 and 1.00 of the design's 7.5 uA GHz/V at the three points. The jitter estimate is 4.02 ps (ring nodes 3.72, replica 1.14, bias and dac 0.92, pump 0.31 ps) on 35.3 mW. ss_hot and ff_cold were not run on these netlists.

The clean-clone CI run at 183b4f8 then ran the model bench on these netlists at every corner. Over the window's low end, lock point and high end the bandwidth is 4.37, 4.75 and 4.93 MHz at tt, 5.00, 5.15 and 5.06 MHz at ss_hot and 3.42, 4.82 and 4.56 MHz at ff_cold, with at most 0.70 dB of peaking. Icp Kvco is 0.90, 0.97 and 1.00 of the design's 7.5 uA GHz/V at tt, 0.89, 0.91 and 0.90 at ss_hot and 0.83, 1.12 and 1.07 at ff_cold. At ff_cold Kvco falls from 147.6 MHz/V at the lock point to 108.3 MHz/V at 1.0 V while Icp holds, so the spread there is set by the ring's tuning curve and not by the pump copy.
