Bias start-up after a slow supply ramp
======================================

The bias cell started after the bias testbench's 1 us vcc ramp but not after slower ones.
With vcc ramped linearly from 0 V (``uic``, every output loaded as in the bias testbench), iref_ring 110 us after the end of the ramp, the bias wait of pll_ctrl, was as follows (percent of its operating point, schematic, scratch runs build/h_start/run_base at tt and ff_cold and build/h_start/run_base2 at ss_hot and ss_cold):

=========  ========  ========  ========
Corner     1 us      100 us    1 ms
=========  ========  ========  ========
tt         99.25     0.0007    100.00
ss_hot     99.19     99.80     100.00
ff_cold    99.75     0.00005   100.00
ss_cold    91.48     0.00005   0.003
=========  ========  ========  ========

The Vbe/R core and its outputs started in every run.
Where the PTAT core did not, vmid was 330 to 434 mV low and vswing sat near vcc.
At tt and ff_cold the 1 ms ramp left the PTAT core time to regenerate from leakage, and at ss_cold it did not.

Cause
-----

The detector released the kick before the PTAT core ran.
XM9 and XM10 sensed the gate voltages core_g and ptat_g against ground, and with the PTAT core carrying only leakage ptat_g still stood at 0.80 to 0.94 V, above XM10's threshold.
In the 100 us ramps at tt, ff_cold and ss_cold the stack pulled start low 28 to 35 us after the ramp began, at vcc 0.7 to 0.9 V, with the Vbe/R core at 3 to 4% and the PTAT core at 6 to 9% of their currents.
XM11 and XM12 then stopped, and the PTAT core was left to regenerate from leakage.

Attempts
--------

Moving XM10's source onto ptat_a made both cores start after the 1 us and 100 us ramps at every corner (build/h_start/run_trial_a and run_trial_b), which confirms the cause.
At the operating point, however, start stayed at 0.66 to 0.81 V and the kick fed 0.7 to 5.3 uA into the mirror gates, so vmid rose to 1.59 to 2.19 V and iref_ring to 132 to 275 uA (build/h_start/ops_trial).

The current-sensing stack of the fix, first sized at twice its diodes with copies of 1 and 3 uA, could not take XR3's current at the operating point (start 0.69 to 0.77 V and a kick of 0.9 to 1.9 uA at tt, ss_hot and ff_cold, build/h_start/ops_c1).

A diode on start, mirrored four times into XM11 and XM12, made the release independent of the kick devices' threshold.
It passed every ramp at tt, ss_hot and ff_cold with similar release shares and leakage, but its kick of 4 to 8 uA lengthened startup_us to 1.9 to 2.7 us and cost one more device (build/h_start/diode_C and run_diode_a, run_diode_b).

On that version, hysteresis from mirrors of the diode taking current from the sense diodes while start is high raised the release share by only 0.03 to 0.04 at half the diode's current, and at equal current the detector stayed with the kick on at the operating point at ff_cold (detector sweeps in build/h_start/grid/h_10_16_7 and h2_12_1_8_7).

The release share spreads about 2 to 1 over the corners, because the Vbe/R current falls with temperature while the current of XR3 (rhigh) rises.
The stack size trades the share at ss_cold against the voltage that start keeps at ss_hot, where the kick devices leak most (build/h_start/grid/g_*).
A stack of 2.25 times its diodes keeps that leakage under 0.01% of the PTAT current at 125 C.

Fix
---

XM31 and XM33 copy core_p and ptat_p (2 and 1.6 uA at tt) into the NMOS diodes XM32 and XM34, and their mirrors XM9 and XM10, each 2.25 times its diode, form the stack against XR3.
The stack can take all of XR3's current only when both cores carry a large share of theirs, so the kick now stays on until both cores run.
XM11 and XM12 are unchanged, and the cell draws 3.3 to 3.7 uA more.

Swept alone, with each mirror gate set by its diode at a forced share of its operating current, the kick into a core's mirror falls below 1% of that core's current at these shares (the other core at its operating point, or both cores together, scratch run build/h_start/det_fixed, schematic):

=========  ==========  =========  ==========
Corner     Vbe/R core  PTAT core  Both
=========  ==========  =========  ==========
tt         0.62        0.57       0.76
ss_hot     0.73        0.60       0.83
ff_cold    0.74        0.78       0.87
ss_cold    0.35        0.42       0.55
=========  ==========  =========  ==========

In the slow ramps the kick ends at vcc 1.1 to 1.6 V, with each core within 0.01 of the share that its running state gives at that supply (a DC sweep of vcc down from the operating point, build/h_start/vshare_fixed).
At the operating point start sits at 148, 198, 269 and 81 mV at tt, ss_hot, ff_cold and ss_cold, and the kick devices carry at most 0.13 nA (ss_hot), 0.0024% of the PTAT core's 5.5 uA (build/h_start/ops_fixed).
A plain ``.op`` lands on the running state at every corner, as it did before.

After the fix, the lowest output current 110 us after the ramp is as follows (percent of its operating point, scratch runs build/h_start/run_fixed_a and run_fixed_b, schematic).
Wherever it lies below 99.99% it is iref_ring.
vmid and vswing are within 0.5 mV of their operating points except after the 1 us ramp at ss_cold (2.0 mV).

=========  ========  ========  ========
Corner     1 us      100 us    1 ms
=========  ========  ========  ========
tt         99.25     99.97     100.00
ss_hot     99.19     99.97     100.00
ff_cold    99.76     100.00    100.00
ss_cold    91.49     99.04     100.00
=========  ========  ========  ========

Bias testbench before and after (``signoff sim signoff/solidquad.toml bias --corner C -j 1``, runs build/h_start/base_C and fixed_C, schematic).
The ramp figures before come from benches/bias.py run on the former netlist with the same headers (build/h_start/bench_base_C).

=====================  ========  ========  ========  ========  ========  ========
Figure                 tt        tt        ss_hot    ss_hot    ff_cold   ff_cold
                       before    after     before    after     before    after
=====================  ========  ========  ========  ========  ========  ========
iref_ring_ua           100.674   100.674   121.064   121.069   86.868    86.868
iref_main0_ua          80.901    80.901    61.023    61.024    99.631    99.631
vmid_v                 1.3998    1.3998    1.3946    1.3946    1.3972    1.3972
swing_v                0.2911    0.2911    0.3834    0.3834    0.2278    0.2278
bias_ma                0.2294    0.2330    0.2294    0.2328    0.2354    0.2391
startup_us             1.52      1.04      2.05      1.02      1.22      2.51
ring_settle_us         106.13    106.08    107.19    107.11    90.82     90.64
ramp_start_ok          0         1         1         1         0         1
ramp_current_min_pct   0.0007    99.975    99.80     99.968    0.00005   99.996
=====================  ========  ========  ========  ========  ========  ========

Every output current moves by under 0.005% (ss_hot, from the kick devices' leakage) and vmid and vswing by under 0.05 mV.
The filter corners, compliance, preset time, noise and vce_max_v move by under 0.01%.
At ff_cold the ring reference's filter draws current from ptat_p through XR9 while it charges, so after the first kick the PTAT mirror runs at about 75% of its current, just below its release share, and XM11 and XM12 keep feeding up to 0.3 uA for about 10 us.
iref_main0 overshoots by 0.8% meanwhile, which lengthens startup_us (build/h_start/probe_ff).

At ss_cold (``signoff sim benches/crossings.toml bias --corner ss_cold -j 1``, build/h_start/base_ss_cold and fixed_ss_cold) ramp_start_ok goes from 0 to 1 with 99.04% at the 100 us ramp.
After a 1 us ramp iref_ring is still at 91.5% 110 us later, before and after the fix, because the ring reference's filter (XR9 with XC4, 6.5 kHz at ss_cold) needs 167 us to settle within 1% (ring_settle_us).
The start-up circuit cannot shorten that time.
