Ring ran at 15.6 GHz in its first cut
=====================================

The first scratch transient of the ring at tt (band 27, vctrl 1.4 V, ideal bias sources) oscillated at 15.6 GHz with a differential swing of 0.13 V.
With only device and wire capacitance (about 35 fF) on each stage output, the 0.3 V swing at 0.55 mA leaves a load pole near 9 GHz, and the feed-forward from the auxiliary pair raises the frequency above it.
A 180 fF cap_cmim was added from each stage output to vcc, which brought the same point to 2.38 GHz.
