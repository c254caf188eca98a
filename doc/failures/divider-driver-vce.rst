Tap driver above 1.6 V Vce at ff_cold
=====================================

The first ff_cold run of the divider testbench stopped with "timestep too small" in the tap driver at 2.3 GHz (at 50 ps) and in the common-mode run (at 2.84 ns).
The driver gates were centred 0.8 V below vcc, so the emitters sat near 0.9 V at -40 C and the device that was switched off saw 1.75 V from collector to emitter, above the 1.6 V that the npn13G2 model allows.
The gates are now centred 0.5 V below vcc, which leaves at most 1.45 V across the off device at ff_cold, and a 4 ns common-mode run at ff_cold then passed the point where it had stopped.
A check of every npn13G2 in the chains at ff_cold (2.5 GHz, 8 ns) then gave a largest Vce of 1.48 V, in the follower current sinks of cml_div2, which had been given series collector resistors of 2.9 k for this.
