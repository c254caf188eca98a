Converter reference pin below 0.7 V
===================================

The first two-chain run at tt (scratch deck, 2.5 GHz, bias at nominal) gave 0.68 V on the ibias pin of cml2cmos, below the 0.7 V that the bias block needs. A narrower diode (0.7 um) still gave 0.707 V at ff_cold in a later check.
The diode now has a 3 k source resistor and the follower sinks and the tail have resistors in the same ratio, which puts the pin between 0.82 V and 0.91 V over the three corners (``.op`` of cml2cmos alone).
The resistors took headroom from the tail, which sat at 0.36 V with its NMOS in triode and about 0.1 mA instead of 0.15 mA. The input pair was widened from 4 um to 8 um, which lifts the tail node to 0.40 V at tt and ss_hot and 0.47 V at ff_cold, and the tail then carries 0.13 mA at tt.
