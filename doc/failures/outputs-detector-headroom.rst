Detector tail near saturation
=============================

A short probe run of the outputs bench at tt (160 ns, I and Q skewed by 5 degrees) showed the detector working but its tail node falling to 0.39 V, which left the tail npn13G2 only 0.21 V across collector and emitter.
The base string put the lower pair at 0.48 vcc, so the emitters followed the lower bases down to about one Vbe above the degeneration drop, and at ff_cold the larger Vbe would have saturated the tail.
The string was changed so that the switching quad sits at 0.86 vcc and the lower pair at 0.56 vcc, which keeps about 0.3 V on the tail at ff_cold while every base-collector junction stays below 0.35 V forward.
