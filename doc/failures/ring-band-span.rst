Band span 1.67 to 1
===================

The scratch runs at tt gave 1.74 GHz in band 0 and 2.90 GHz in band 63 (at vctrl 1.0 and 1.8 V), a span of 1.67 where the DAC steps the current by 2.31.
At band 63 the thick-oxide cascode of the DAC and the PMOS fold needed more than 1.1 V of gate drive, so the unit legs fell into triode (leg drains at 0.21 V).
The cascode was widened from 4 um to 20 um and the fold from 8 um to 20 um, and the span became 1.80 to 3.26 GHz at vmid. The rest of the shortfall is the sublinear rise of frequency with current.
