Up source out of saturation at ss_hot
=====================================

A DC sweep of vctrl from 1.0 to 1.8 V at the three corners (static up or dn, 50 uA bench source) gave an up to down mismatch of -3.25 % at ss_hot with vctrl at 1.8 V, against at most 1 % elsewhere.
With vcc at 2.375 V the up source (hv pmos, 2.5 um units) had about 0.4 V across it and its overdrive of 0.38 V pushed it into triode, helped by 0.26 V across the 4 um pmos switch.
The source units were widened to 5 um and the switches to 8 um, and the follower tail was raised so the dump node stays near vctrl.
The same sweep then gave a worst mismatch of +1.9 % at ss_hot with vctrl at 1.0 V and at most 0.6 % at tt and ff_cold.
