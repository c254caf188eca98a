Loop testbench over its time limit on the merged design
=======================================================

After the ring testbench gained the real bias cell and both out_buffers, and out_buffer gained its duty comparator's preamplifier, latch and threshold shift, two runs of the loop testbench at tt (``signoff sim signoff/solidquad.toml loop --corner tt -j 1``, build/loop_rb_tt and build/loop_m_tt, schematic) were stopped by signoff after 30 minutes. Both ran on a machine with ten to eleven other ngspice processes on eight cores.

Two things moved. The lock point of the ring testbench, which the probes and the phase-domain block wait for, now runs the loaded ring deck and took 3.5 minutes of wall time against about one minute before, and the tuning curve of the lock band that the settling run's fit needs took two more. The ten-cycle runs of the whole deck started 9 minutes into the run and had not ended 21 minutes later, where the same runs had taken about 13 minutes before the out_buffer change. The comparator's internal nodes switch within a few picoseconds every clk cycle, which shortens the mean time step of the whole deck.

On the merged design, with about seven other processes on the machine, the same testbench took 27.2 minutes of wall time and 62.0 CPU-minutes at ss_hot (build/chk_loop_ss_hot in the integration worktree), with the ten-cycle runs taking 12.7 minutes, and it finished at tt as well. The time-out of the loop testbench is 45 minutes in signoff/solidquad.toml while its wall time is over the plan's 25 minutes a corner, which signoff/pending lists. Two remedies have not been tried: a lock-point search over fewer bands, and a duty comparator with fewer fast internal nodes.

A first try also stopped at 4 minutes, because the tuning curve of five control voltages asked for a window that ended 1e-24 s after the transient's printed stop time (the deck prints its stop time to five digits). The ring testbench now runs one time step past its last window.

The lock-point search now probes three bands a round, which cut it from 3.1 to about 2 minutes of an unloaded run. In the clean-clone CI run of 2026-12-21 at commit 2464a0c, with the new detector's preamplifier and the out_buffer's new corrector in the whole deck, the three loop corners ran side by side with one other bench (about eleven processes on eight cores) and took 31.7, 29.5 and 32.1 minutes at tt, ss_hot and ff_cold. At tt the probes took 6 minutes, the two ten-cycle runs 21.6 minutes and the settling run 20.7 minutes. Those three runs set the wall time, and the lighter lock-point search alone cannot bring it under 25 minutes.
