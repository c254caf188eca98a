Bias core current 25 % low
==========================

The first operating point of the bias at tt (hand header, ``.op`` of cells/bias.sp with npn13G2 diode loads) gave iref_ring = 37.8 uA and iref_main0 = 60.4 uA against 50 and 80 uA, and vmid = 1.15 V against 1.4 V.
R1 had been sized for a Vbe of 0.99 V, read from an npn13G2 whose base was driven with 20 uA, which is the base current and not the collector current.
At 20 uA of collector current the Vbe of npn13G2 (Nx = 1) is 0.74 V at tt, so vbe/R1 gave 15 uA instead of 20 uA.
R1 was shortened from 190 um to 143 um and R7 from 380 um to 286 um, after which the schematic gives 50.6 uA and vmid = 1.39 V at tt.
The vmid buffer tail, sized from the same wrong Vbe, drew 160 uA, and R5 was lengthened from 15 um to 24 um for 100 uA.
