Ring tuning with a degenerated steering pair
============================================

The first cut steered current with a 0.9/2 um thick-oxide pair and no resistor. It carried 26 uA at vmid with its tail at 29 to 115 mV, and Kvco at the lock point ran from 29 to 373 MHz/V over the corners.

Design
------

Each stage's tail now has a fixed main share of 23 units and a fixed auxiliary share of 1 unit, both cascoded, and a steering pair between them.
The pair (thick oxide, 80/0.45 um, because vctrl reaches 1.8 V) takes vmid on the main side and vctrl on the auxiliary side. Its sources sit on two sinks of 0.4 unit each and are joined by a 73 kohm rppd, so the steered current is about (vctrl - vmid)/73 kohm and does not depend on the band.
Kvco/f therefore goes as 1/(band current), and with a PTAT tail as 1/T.
The wide pair, with sinks little larger than the steered current, keeps its vctrl-side source above 0.3 V at vctrl = 1.0 V and -40 C. Half-unit sinks left it at 0.289 V at the ss process and -40 C (run build/osc/final_ss of that design).

The pump takes a copy of the band current from the ring's icp pin: three tail units on vbn, cascoded, folded by a thick-oxide PMOS mirror from vcc. It sources 52.7 uA at tt's lock band into the pump's NMOS diode, so Icp Kvco follows the band current in the way that cancels Kvco's 1/(band current).

The DAC base is 36 units (I_unit (36 + band)). With the stages switching further the frequency follows the tail current almost linearly, and the base was raised from 30 to 36 (see ring-band-step-size.rst). A larger base narrows the range that both corner ends need.

Results
-------

Command: ``signoff sim signoff/solidquad.toml ring --corner C -j 1``, schematic with estimated wire, the bias cell solved alone at each corner and temperature (see ring-bench-operating-point.rst), estimated I and Q loads.

=================  ========  ========  ========
Figure             tt        ss_hot    ff_cold
=================  ========  ========  ========
fmin_ghz           1.6035    1.2162    2.1507
fmax_ghz           4.063     2.8586    5.3553
overlap_mhz        49.326    29.698    76.878
kvco_mhz_v         139.13    86.449    200.94
fine_range_pct     2.6618    2.414     3.0629
band_step_pct      2.573     2.8714    2.5547
lv_max_v           1.249     1.1924    1.3045
vce_max_v          1.4513    1.4615    1.4408
ring_ma            3.2444    4.7123    2.3022
drift_margin_mhz   35.438    -6.7306   -6.5063
swing_ratio        0.73932   0.70108   0.7553
tail_min_v         0.37192   0.30372   0.39929
band_settle_ns     13.356    19.161    11.358
icp_ua             52.694    75.76     37.815
lock band          20        47        5
ngspice CPU (s)    503       547       478
run                final_tt  final_ss  final_ff
=================  ========  ========  ========

The runs are in build/osc/final_tt, final_ss and final_ff of the working tree.
tail_min_v includes the runs at -40 C that drift_margin_mhz makes at the corner's process and supply.

Icp Kvco at the lock point is 7331 uA MHz/V at tt, 6549 at ss_hot (-11%) and 7599 at ff_cold (+4%), within 35% of tt at every corner.
Kvco at tt's lock point is 139 MHz/V against the plan's 150 MHz/V.
Kvco is taken at vmid in the band nearest 2.5 GHz; the ends of the window that band search can leave are measured by the model bench.

Still missed: drift_margin_mhz at ss_hot and ff_cold (see ring-temperature-drift.rst), band_step_pct at ss_hot (see ring-band-step-size.rst), and the ring's current at ss_hot's lock band (4.7 mA against the 3.8 mA budget), which follows from the PTAT tail running 1.3 times tt's current at 125 C.
swing_ratio at ss_hot (0.701) and tail_min_v at ss_hot (0.304 V, at -40 C) meet their rows with little margin.
