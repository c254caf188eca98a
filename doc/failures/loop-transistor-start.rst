Transistor loop run not started in lock
=======================================

The ten-cycle run of the whole transistor deck at tt (benches/loop.sp from the merged initial conditions, 8 ps longest step, pump enabled at 16 ns, reference placed from the fb edges of a first run) held exactly 16 ring cycles in each of its ten fb periods, and the pump took 90.7 fC off the filter over the ten cycles. The run did not start in lock, so the check of the correction's sign fails.

Two causes were found. The ring in the whole deck runs at 2.514 GHz at the lock point of the ring testbench (vctrl 1.455 V, fb period 6.363 ns with the pump off), 0.57 % fast, because the ring testbench uses a bias stand-in with an ideal 1.4 V vmid and estimated tap loads. fb then gains 20 to 34 ps a cycle on the reference. In addition, enabling the pump injects charge onto vctrl, which moved the first fb edge about 80 ps earlier than in the first run with the pump off (the settling run shows the same step at its own enable).

A second run with the reference a further 22 ps later (fb 52 ps early instead of 30 ps at the intended start) took 98.2 fC off the filter, 7.5 fC more than the first, where the pump current predicts 11 fC. The pump therefore corrects with the right sign on top of the frequency error, but the testbench's own check cannot show it from one run.

The lock point for the transistor run must come from the whole deck itself (the fb period of the first run), and the first run must enable the pump at the same time as the second, with the reference kept from acting on it, before the correction can be judged.
