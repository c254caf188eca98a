Output chain too slow at ss_hot
===============================

The outputs bench at ss_hot (build/outputs/ss_hot, bias block feeding ibias) stopped with "the first clock's period varies by more than 25% in the window".
The outputs had toggled only 18 times in 185 ns, because the inverter chain had too little gain at 2.5 GHz with slow devices at 1.14 V and 125 C.
A single buffer at ss_hot showed 0.28 V at the coupled input, 0.44 V at p1 and 0.52 V at p2, so every bias away from the trip point gave runt pulses and the corrector lost its hold.

1. Load resistors of 1.25 k (0.4 V at ss_hot, where the bias current falls), a first stage of 1.5 um and 2.25 um, a second stage of 3 um and 4.5 um and 80 fF of coupling raised p2 to 0.7 V, but the corrector swung the duty between 27% and 61%.
2. A 0.25 uA integrator tail and 0.1 pF on the control node slowed that swing without stopping it, and the outputs still gave runt pulses.
3. A first stage of 2 um and 3 um, a second of 4 um and 6 um, a third of 8 um and 12 um and 100 fF of coupling gave full swing at every bias the corrector visited, and the duty settled to 49.5% and 49.8% within 140 ns. A 0.5 uA tail made it ring by 7% again, so the tail stays at 0.25 uA with 20 fF on the control node.

The same single-buffer run at tt settles with a time constant near 100 ns, and the vdd current rose by about 20%.
