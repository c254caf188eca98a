Up pulse wider than down pulse
==============================

Isolated 450 ps pulses at the pump input at tt gave 32.25 fC from the up path and 31.20 fC from the down path, a static offset of about 21 ps.
The up path has one more hv inverter than the down path, and the rising edge of gu_v drives the 8 um pmos switch and the gu_d inverter.
The pmos of the gu_v driver was widened from 2 um to 2.5 um, which gives 31.43 and 31.20 fC (4 ps).
With the pfd in front and ref and fb in phase, the charge a cycle is +0.62 fC at tt, +1.13 fC at ss_hot and +0.11 fC at ff_cold, a static phase offset of about 11, 26 and 2 ps that the loop takes up.
