Static duty error of the corrector
==================================

With a stable corrector the single-buffer run at tt settled at a duty cycle of 48.6% (integrator tail 4 uA, 500 k control resistor) and then 49.3% (2 uA, 150 k).
The integrator output drives a resistor to the first stage, whose far end sits at the inverter's trip point, so it must deliver about 0.4 uA of DC current.
A single-stage transconductor needs an input offset of that current over its gm (about 15 mV, or 0.6% of duty) to supply it, and the unequal drain voltages of its mirror add a few millivolts more.
The integrator now charges only its capacitor and the gate of a PMOS second stage, which drives the control resistor against a 2 uA sink.
The same single-buffer run then settled at 49.9% on both outputs.
