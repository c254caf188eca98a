Ring references from the PTAT core
==================================

The first bias block fed the ring's reference (iref_ring) from the Vbe/R core and set vswing as Vbe times a resistor ratio.
The ring's frequency at a fixed code then fell 16% from -40 to 125 C, because the stage gain fell with temperature while I/vswing stayed flat.

Both ring references now come from the PTAT core (delta Vbe over rppd, 4.5 uA a unit at tt):

==========  ========================================================  ============
Output      Circuit                                                   Value at tt
==========  ========================================================  ============
iref_ring   11 PTAT units through the 1 Mohm, 8 pF filter             49.5 uA
vswing      2 PTAT units folded into 29 kohm rppd and 1.4 kohm rhigh  vcc - 0.29 V
==========  ========================================================  ============

Because the tail current and the swing follow the same PTAT current, I/vswing goes as 1/R of the swing resistor, and swing/Vt holds.
The plan expected the rppd coefficient (170 ppm/K) to be left over, 3% slower at 125 C, and to cancel it with a share of rhigh in the swing resistor.
With the ring's stages switching further, the devices take back most of what rppd takes away, so the share is smaller than planned.
A first try with 7% of the resistor in rhigh ran about 4% fast at 125 C (drift_margin_mhz -63 at tt, run build/osc/run_tt1).
With the resistor all in rppd a fixed code ran 0.9% slow at 125 C at tt and 2.7% slow at ss_hot (drift_margin_mhz 18 and -30, runs build/osc/final_tt and final_ss of that design).
About 4% of rhigh (1.4 kohm) splits the difference: band 43 at the ss process runs 2.452 GHz at -40 C and 2.425 GHz at 125 C at vctrl = 1.4 V (-1.1%, scratch run).

iref_pump is gone. The charge pump takes its current from the ring's icp pin, a copy of the band current.
The bias testbench measures the ring filter against the unfiltered PTAT mirror into the swing resistor, and the start-up time on iref_main0.

Bias testbench results (``signoff sim signoff/solidquad.toml bias --corner C -j 1``, runs build/osc/bias_tt, bias_ss and bias_ff, schematic):

==================  ========  ========  ========
Figure              tt        ss_hot    ff_cold
==================  ========  ========  ========
iref_ring_ua        50.34     60.54     43.44
swing_v             0.2908    0.3838    0.2277
vmid_v              1.3998    1.3946    1.3972
ring_filter_khz     12.51     11.86     15.30
swing_filter_khz    16.54     15.13     21.05
startup_us          1.52      2.05      1.22
ring_settle_us      85.8      87.9      72.1
bias_ma             0.229     0.229     0.235
==================  ========  ========  ========

The ring reference settles through its 1 Mohm, 8 pF filter in 72 to 88 us after the supply ramp (ring_settle_us).
