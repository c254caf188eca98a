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

A series stack of current copies, first sized at twice its diodes with copies of 1 and 3 uA, could not take XR3's current at the operating point (start 0.69 to 0.77 V and a kick of 0.9 to 1.9 uA at tt, ss_hot and ff_cold, build/h_start/ops_c1).

A diode on start, mirrored four times into XM11 and XM12, made the release independent of the kick devices' threshold.
It passed every ramp at tt, ss_hot and ff_cold with similar release shares and leakage, but its kick of 4 to 8 uA lengthened startup_us to 1.9 to 2.7 us and cost one more device (build/h_start/diode_C and run_diode_a, run_diode_b).

On that version, hysteresis from mirrors of the diode taking current from the sense diodes while start is high raised the release share by only 0.03 to 0.04 at half the diode's current, and at equal current the detector stayed with the kick on at the operating point at ff_cold (detector sweeps in build/h_start/grid/h_10_16_7 and h2_12_1_8_7).

The release share spreads about 2 to 1 over the corners, because the Vbe/R current falls with temperature while the current of XR3 (rhigh) rises.
The stack size trades the share at ss_cold against the voltage that start keeps at ss_hot, where the kick devices leak most (build/h_start/grid/g_*).
A stack of 2.25 times its diodes keeps that leakage under 0.01% of the PTAT current at 125 C.

A series stack of the two current copies, each mirror 2.25 times its diode, passed every ramp at tt, ss_hot, ff_cold and ss_cold (build/h_start/fixed_C), but the sign-off run at 7b08303 found it wrong at the ff models and 125 C, where the ring testbench's drift search runs ff_cold's chip: the upper device's source rose with the lower one's drain, which in weak inversion at 125 C cut its current below the resistor's, so start sat at 0.56 to 0.64 V, the kick devices fed 0.7 to 1.6 uA into the mirror gates, iref_ring rose by 21 to 43% and vmid by 161 to 341 mV, and drift_margin_mhz fell to -267.6 MHz at ff_cold (operating points over every process, temperature end and supply, build/s18_ffhot/runs; ring testbench build/s18_ring_ff_cold).

Fix
---

Each core now has its own start node. XR3 holds start_core high until XM9, a mirror of XM32 at 2.25 times the copy of core_p that XM31 gives it (2 uA at tt), takes XR3's current, and XM11 kicks core_p meanwhile. XR10, XM33, XM34 and XM10 do the same for the PTAT core with a 1.6 uA copy of ptat_p, and XM12 kicks ptat_p. Each pull-down is a single device with its source at ground, so it holds its mirror ratio in weak inversion at every temperature. The kick of each core thus lasts until that core runs, and the cell draws about 5.5 uA more.

At the operating point the copies take 1.66 to 3.55 times XR3's current (Vbe/R core) and 1.39 to 2.75 times XR10's (PTAT core) over tt, ss and ff, -40, 27 and 125 C and vcc of 2.375, 2.5 and 2.625 V, so each kick is released between about 0.3 and 0.7 of its core's current. Over the same 27 points the start nodes sit at 26 to 130 mV, the kick devices carry at most 0.22 nA (ff, 125 C), and iref_ring and vmid stay within 0.0022% and 0.023 mV of the former cell (build/s18_ffhot/runs, schematic).

The bias testbench with the new cell (``signoff sim signoff/solidquad.toml bias --corner C -j 1`` and ``signoff sim benches/crossings.toml bias --corner C -j 1``, runs build/s18_bias2_C and build/s18_bias3_ss_hot, schematic) gives:

=====================  ========  ========  ========  ========  ==========
Figure                 tt        ss_hot    ff_cold   ss_cold   ff_hot_low
=====================  ========  ========  ========  ========  ==========
ramp_start_ok          1         1         1         1         1
ramp_current_min_pct   99.974    99.968    99.996    99.022    100.0
startup_us             0.93      1.04      0.94      0.97      1.40
ring_settle_us         106.3     107.4     90.9      166.9     59.3
bias_ma                0.2351    0.2348    0.2418    0.1951    0.2889
=====================  ========  ========  ========  ========  ==========

Every output current, vmid, vswing, filter corner, compliance, preset time and noise figure is as before to the printed digits. The compliance sweep at ss_hot now passes through gmin stepping at its first point, so its deck takes the pattern that lets gmin stepping's singular-matrix notes pass, and the sweep is still required to return all three points.

At ss_cold the ring reference's filter (XR9 with XC4, 6.5 kHz there) needs 167 us to settle within 1% after a 1 us ramp, against the 110 us bias wait. The start-up circuit cannot shorten that time.
