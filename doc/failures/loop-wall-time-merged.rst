Loop testbench over its time limit on the merged design
=======================================================

After the ring testbench gained the real bias cell and both out_buffers, and out_buffer gained its duty comparator's preamplifier, latch and threshold shift, two runs of the loop testbench at tt (``signoff sim signoff/solidquad.toml loop --corner tt -j 1``, build/loop_rb_tt and build/loop_m_tt, schematic) were stopped by signoff after 30 minutes. Both ran on a machine with ten to eleven other ngspice processes on eight cores.

Two things moved. The lock point of the ring testbench, which the probes and the phase-domain block wait for, now runs the loaded ring deck and took 3.5 minutes of wall time against about one minute before, and the tuning curve of the lock band that the settling run's fit needs took two more. The ten-cycle runs of the whole deck started 9 minutes into the run and had not ended 21 minutes later, where the same runs had taken about 13 minutes before the out_buffer change. The comparator's internal nodes switch within a few picoseconds every clk cycle, which shortens the mean time step of the whole deck.

On the merged design, with about seven other processes on the machine, the same testbench took 27.2 minutes of wall time and 62.0 CPU-minutes at ss_hot (build/chk_loop_ss_hot in the integration worktree), with the ten-cycle runs taking 12.7 minutes, and it finished at tt as well. The time-out of the loop testbench is 45 minutes in signoff/solidquad.toml while its wall time is over the plan's 25 minutes a corner, which signoff/pending lists. Two remedies have not been tried: a lock-point search over fewer bands, and a duty comparator with fewer fast internal nodes.

A first try also stopped at 4 minutes, because the tuning curve of five control voltages asked for a window that ended 1e-24 s after the transient's printed stop time (the deck prints its stop time to five digits). The ring testbench now runs one time step past its last window.

The lock-point search now probes three bands a round, which cut it from 3.1 to about 2 minutes of an unloaded run. In the clean-clone CI run of 2026-12-21 at commit 2464a0c, with the new detector's preamplifier and the out_buffer's new corrector in the whole deck, the three loop corners ran side by side with one other bench (about eleven processes on eight cores) and took 31.7, 29.5 and 32.1 minutes at tt, ss_hot and ff_cold. At tt the probes took 6 minutes, the two ten-cycle runs 21.6 minutes and the settling run 20.7 minutes. Those three runs set the wall time, and the lighter lock-point search alone cannot bring it under 25 minutes.

Charge tolerance and a stepped ten-cycle run
--------------------------------------------

Two changes to cut the loop testbench's wall time were tried on a side branch and neither is in the testbench, which keeps two ten-cycle runs at chgtol 1e-16 started at the lock point. The runs are under build/wt/h-loop/build of the working tree.

The revised ring (twice the stage current, node followers, stop switch and 20 kHz vload filter), the 48 k, 15 pF and 0.24 pF filter and both pump changes ran in the loop testbench at tt with ``signoff sim signoff/solidquad.toml loop --corner tt -j 1``, one bench at a time, on a machine shared with other ngspice processes. Every figure is from the schematic. Each run was made from an export of its commit under build/, because the testbench reads its deck templates from the tree while it runs.

.. list-table::
   :header-rows: 1

   * - run
     - whole-deck runs
     - chgtol
     - wall time (min)
     - CPU (min)
   * - build/base_tt
     - two ten-cycle runs, fb 30 ps ahead and behind, started at the lock point
     - 1e-16
     - 28.9
     - 68.5
   * - build/new_tt
     - one ten-cycle run with the reference stepped halfway, started where the deck gives 2.5 GHz
     - 1e-14
     - 19.4
     - 42.0

In build/base_tt the probes took 5.3 minutes, the two ten-cycle runs 21.8 and the settling run 18.7. In build/new_tt the probes took 3.8 minutes, the ten-cycle run 11.5 and the settling run 16.1, so the settling run set the wall time. The settling run and its figures were the same in both runs.

The probe decks of the two runs differ in chgtol alone. The ten-cycle deck of build/new_tt was run again at 1e-16 (build/tol_tt/cycles, 16.7 minutes against 11.5 at 1e-14), and both probes again at 1e-15 (build/tol15_tt, 4.0 CPU-minutes each), with a rerun function of the side branch's benches/loop.py.

.. list-table::
   :header-rows: 1

   * - figure
     - 1e-16
     - 1e-15
     - 1e-14
     - held to
   * - probe from 1.3609 V (GHz)
     - 2.48899
     - 2.48717
     - 2.48735
     -
   * - probe from 1.6609 V (GHz)
     - 2.52160
     - 2.51978
     - 2.52000
     -
   * - lock point (V)
     - 1.4756
     - 1.4923
     - 1.4906
     - 1 mV
   * - start of the ten-cycle run (V)
     - 1.4622
     - 1.4789
     - 1.4772
     -
   * - ring cycles a reference cycle
     - 16 in each
     -
     - 16 in each
     - equal
   * - charge a reference cycle, largest difference from 1e-16 (fC)
     -
     -
     - 0.995
     - 1 fC
   * - power over the last five cycles (mW)
     - 34.252
     -
     - 34.254
     - 0.1 mW

The mean vctrl of each probe was the same at every tolerance (1.3741 and 1.6745 V), but the ring ran about 650 ppm slower at 1e-14 and 1e-15, which moved the lock point by 15 and 17 mV, so the whole-deck runs stay at 1e-16. The charge of the ten-cycle deck drifted apart by 0.05 fC a cycle, as fb drifted with the slower ring, and the first half's net charge changed sign (-1.07 fC at 1e-16, +0.21 fC at 1e-14). 1e-15 and 1e-14 agree within 2 mV and 1e-16 stands apart, so the deck's frequency is not shown to have settled in chgtol. A probe at 1e-17 would tell which side is right.

Ten-cycle run with a reference step
-----------------------------------

The ring's start lifts vctrl by 13 to 15 mV within the first nanosecond of every whole-deck run, while the zero node stays put, and the lift decays through the zero resistor over the ten cycles. The lock point of the probes is taken at their mean vctrl over the steady fb periods, so a ten-cycle run started at the lock point, as in build/base_tt, ran 270 to 630 ppm fast over its first cycles and its fb drifted by about 4 ps a cycle. The stepped run started from the starting vctrl that gives 2.5 GHz over the probes' steady fb periods (13.4 mV lower at tt), and its ring frequency from 2 to 5 ns had to lie within 100 ppm of the probes' at that start. In build/new_tt it lay -40.7 ppm off.

The run in build/new_tt held 16 ring cycles in every reference cycle, and fb moved from 29.7 to 23.4 ps ahead of the reference over the first half and from 39.9 to 51.1 ps behind it over the second. Its first half gave +0.21 fC of net charge against the correcting sign, so correction_ok was 0 and the bench reported locked 0 (the settling run missed its window as well). The same deck at 1e-16 gave -1.07 and +3.23 fC, both of the correcting sign. The lift's decay moves charge between C2 and C1, and the count of net charge (C1 v(zero) + C2 v(vctrl), with C2 = 0.309 pF from the filter testbench) keeps it only if that C2 is the whole capacitance of the vctrl node. This was not checked.

That form of the testbench at chgtol 1e-16, with the probes first (build/final_tt, side-branch commit 808ecb6), took 30.5 minutes of wall time and 55.6 CPU-minutes at tt. Its start lay at 1.4623 V and -33.7 ppm off the probes over 2 to 5 ns, every reference cycle held 16 ring cycles, and the power was 34.25 mW. fb moved from 30.0 to 22.4 ps ahead over the first half and from 42.2 to 59.3 ps behind over the second, and the halves gave +0.24 and +7.90 fC, so correction_ok was 0 at 1e-16 as well. The two ten-cycle runs of build/base_tt, started 13.4 mV higher at the lock point, both gave a charge of the correcting sign. The first half's sign therefore follows the start and the decay of the lift, not the tolerance, and the charge count or the starting state of the zero node must be settled before the stepped run can judge lock.
