Band range misses 2.3 to 2.7 GHz at both corners, attempt 1
===========================================================

The ring testbench (stand-in Vbe/R bias, estimated I and Q loads, real cml_div2 loads) gave these ranges on the schematic: 1.77 to 3.40 GHz at tt, 1.31 to 2.43 GHz at ss_hot and 2.48 to 4.77 GHz at ff_cold.
So fmax_ghz misses 2.70 at ss_hot and fmin_ghz misses 2.30 at ff_cold, while the overlap row holds at tt and ff_cold.
The corner spread of frequency is 1.9 to 1, against about 1.5 expected from the bias current (x0.74 and x1.25), the swing reference and cap_cmim alone. The rest comes from the devices, and the band span is only 1.9 to 1 for 2.31 to 1 of current, because frequency rises slower than the tail current.
Both ends have to move apart. The candidates are a wider band span (a DAC base below 48 units, or a swing that falls with band) and a frequency that follows the tail current more closely (less fixed capacitance on the ring nodes, so the load pole and not the devices sets the delay).
At ss_hot band 32 also ran 0.6 % below band 31, so the DAC is not monotonic at its major carry there.
