Settling run over the testbench time limit
==========================================

The first settling run of the loop testbench (``signoff sim signoff/solidquad.toml loop --corner tt``, behavioural ring and divider with the transistor bias, pfd, cp, loop_filter and refdiv, 8 ps longest step) had not finished its 1.5 us transient when signoff stopped the bench after 30 minutes. The 79 ns run that finds where fb lands took 121 s of CPU for 10549 time points, about 11 ms a point, against 6.4 ms a point in an earlier run of the same loop with an ideal bias. Most of the extra cost is the bias block's bipolar devices, which the settling run keeps as transistors.

The longest step is now 20 ps, which halves the cost of the 79 ns run (64 s, 5558 points). At that rate the 1.5 us transient still needs about 20 CPU-minutes, so the settling run alone takes most of the 30 minutes that signoff allows the loop testbench.
