Pump up switches left half on
=============================

The first DC check of cells/cp.sp at tt (``.op`` with static up, dn and a 50 uA bench source, vctrl held at 1.4 V through 100 ohm) gave 23 uA of up current against 50 uA.
The pmos driver of gu_d was missing from the netlist, so gu_d stayed low and the up current split between vctrl and the dump node.
The driver was added and the up switches were widened from 4 um to 8 um, after which up and down read 50.0 and 50.1 uA.
