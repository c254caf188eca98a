Input chain stuck with an ac-coupled first stage
================================================

With the trim devices fixed, the same run still showed no output edges.
The first inverter was ac-coupled from the preamplifier and biased only through a resistor from the corrector, so its input swing of 0.34 V reached the second stage as a 0.6 V swing centred 0.2 V away from its trip point.
The DC gain of the chain multiplied every offset while the signal gain at 2.5 GHz stayed near 2, and the outputs only toggled inside a band of about 20 mV of corrector voltage.
A 50 k feedback resistor from the first inverter's output to its input now holds that stage at its own trip point, and the corrector acts through a separate resistor to the same node.
The first stage was also widened (1 um and 1.5 um) and the coupling capacitor raised to 60 fF.
