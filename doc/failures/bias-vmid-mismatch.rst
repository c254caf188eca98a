Bias vmid spread from mismatch
==============================

Twenty mismatch samples at tt (hand header with the kit's mos_tt_mismatch, res_typ_mismatch and hbt_typ_mismatch sections, seeds 1 to 20, ``.op`` of cells/bias.sp) gave a standard deviation of 34 mV in vmid, with samples from 1.31 V to 1.46 V, against the 50 mV aim.
The ptat core then used one npn13G2 (Nx = 1) against one Nx = 8 device at equal currents, a delta vbe of 55 mV, and the vmid buffer pair used one Nx = 2 device a side.
The kit models HBT mismatch as a 10 % spread of Is for every device regardless of Nx, so the delta vbe varied by 3.9 mV, and R4/R2 multiplied that by eight in vmid.
The fix parallels two Nx = 10 devices against sixteen, feeds the small side four times the current so that delta vbe rises to 90 mV, parallels four devices a side in the buffer pair and enlarges the ptat NMOS pair and the PMOS mirrors.
Thirty samples (seeds 1 to 30) now give a standard deviation of 14 mV, with temperature and corners adding 5 mV.
