Settling run over the testbench time limit
==========================================

The first settling run of the loop testbench (``signoff sim signoff/solidquad.toml loop --corner tt``, behavioural ring and divider with the transistor bias, pfd, cp, loop_filter and refdiv, 8 ps longest step) had not finished its 1.5 us transient when signoff stopped the testbench after 30 minutes. Its behavioural ring still ran at 2.5 GHz, so every ring cycle and every divider latch had to be resolved. With a 20 ps longest step the 79 ns run that finds where fb lands took 64 s of CPU for 5558 points, and the 1.5 us transient about 20 CPU-minutes. Together with the transistor start-up and the ten-cycle run the testbench needed about 44 CPU-minutes at tt.

The ring and the main divider are now one phase-domain block, models/ring_divider_phase.sp. It integrates the fitted frequency into a phase and gives fb from that phase, delayed by the divider's measured delay, through 500 ohm and 10 fF with a 40 ps edge, so no node runs at 2.5 GHz. The excess phase over 2.5 GHz is integrated rather than the whole phase, which keeps the integrating node within a few volts. The block's phase output lets the testbench count ring cycles as the whole-number crossings of the phase.

The run is still set by the pfd, the pump and the transistor bias, and not by the ring. In a scratch run at tt (build/loop/dev, outside signoff) the 1.5 us transient took 95337 points and 14 minutes of wall time on a loaded machine, about 10 ms a point. A longer step does not serve. Over the first 300 ns from the same start, a 50 ps longest step (12274 points, 127 s) moved the ref-to-fb error by up to 8 ps against a 20 ps step (18968 points, 193 s), because the simulator can step over part of an fb edge that only a behavioural source drives, and a 100 ps step lost the response. The longest step stays at 20 ps.

The testbench now runs the settling run beside the whole-deck runs, with at most three ngspice processes, so the settling run no longer adds to the transistor runs' time. After the ring testbench's lock point (about 2 minutes), the block runs and the settling run go one at a time while the whole deck's starting state, its two probes and its two ten-cycle runs go two at a time. At tt the testbench took 20.0 minutes of wall time and 54.1 CPU-minutes, which it prints as loop_cpu_min (``signoff sim signoff/solidquad.toml loop --corner tt -j 1``, build/loop/loop1, on a machine shared with other runs). The ten-cycle runs of the whole deck are the longest part, about 13 minutes for 74 ns.

The whole 1.5 us transistor loop at tt is the make target full_loop, which starts the whole deck like the loop testbench and steps the reference 0.4 ns toward vmid from its own lock point. It has not been run to its end. A try with ``make full_loop FULL_STOP=30e-9`` ran three reference cycles from the step (ref-to-fb 390.9, 376.1, 351.9 and 321.2 ps, 16 ring cycles in each) and took 15.2 minutes of wall time and 20.8 CPU-minutes with its block runs and probes.
