Duty corrector limit cycle
==========================

Single-buffer runs at tt over 100 to 200 ns showed the corrector swinging the duty cycle between about 15% and 85% with a period of 12 to 60 ns.
1. Without the self-bias resistor the chain's duty went from 4% to 50% over 40 mV of control voltage, so the integrator acted as a relay.
2. With 200 k self-bias and 200 k control resistors the same relay behaviour returned, because the first stage then amplified the control voltage about four times more.
3. A 16 uA integrator tail with a 50 k zero resistor oscillated in bursts because the proportional gain was near 11.
The control resistor is now 150 k against a 50 k self-bias resistor, the integrator tail is 2 uA, and a 50 k resistor in series with the 1 pF integrator capacitor adds a zero near 3 MHz.
The duty settles within about 40 ns at tt without overshoot.
