Crossing corners
================

The locked corners (tt, ss_hot and ff_cold) move process, supply, temperature and passives together. The specification's ranges also allow them to cross, so each block's shortest bench is run once at four crossing corners of benches/crossings.toml before the corners count as closed. CI does not run this configuration, and ``make crossings`` runs it outside the sign-off.

Corners
-------

================  =======  ========  ========  ===========  ======================
Corner            process  vdd (V)   vcc (V)   temp (C)     res, cap, hbt
================  =======  ========  ========  ===========  ======================
ss_cold           ss       1.14      2.375     -40          wcs, wcs, wcs
ff_hot_low        ff       1.14      2.375     125          bcs, bcs, bcs
ss_passives_fast  ss       1.2       2.5       27           bcs, bcs, wcs
ff_passives_slow  ff       1.2       2.5       27           wcs, wcs, bcs
================  =======  ========  ========  ===========  ======================

The benches are cell, ring, divider, pump and bias. The rows are those of signoff/solidquad.toml, judged at each crossing corner with the same limits as at the locked corners.

Run
---

Every figure below comes from one run of the schematic with estimated wire, at commit 33d07c20dd37fabe10a8c9248ebb0a3d5acdc3d6, which has the ring from before ring-range-margin.rst:

::

   signoff sim benches/crossings.toml cell ring divider pump bias \
     --corner ss_cold,ff_hot_low,ss_passives_fast,ff_passives_slow --samples 0 -j 1 \
     --out build/ringcross/crossings

This is the command of ``make crossings`` with one bench at a time in place of eight. The ring bench and the pump's lock-point search each run two ngspice processes, so -j 1 holds the run to two. It took 78 minutes of wall time on a shared machine. One ring bench took 470 to 680 CPU-seconds, one pump bench 396 to 647 and one divider bench 463.

Results
-------

A dash marks a run that gave no figure. Such a run counts as a failure, and its reason is given under Failed runs.

=============  =========================  ==============  =========  ===========  ================  ================
Row            Figure                     Limit           ss_cold    ff_hot_low   ss_passives_fast  ff_passives_slow
=============  =========================  ==============  =========  ===========  ================  ================
range_low      ring.fmin_ghz              at most 2.30    1.1555     2.0994       \-                1.5208
range_high     ring.fmax_ghz              at least 2.70   3.0005     4.8525       \-                3.8727
band_overlap   ring.overlap_mhz           at least 1      56.5       22.7         \-                38.7
mode_ratio     cell.gain_ratio            at least 5      4699       \-           \-                5334
divider_high   divider.fmax_ghz           at least 2.70   \-         4.5          \-                \-
divider_low    divider.fmin_ghz           at most 2.30    \-         1.2          \-                \-
drift          ring.drift_margin_mhz      at least 0      -13.0      -3.7         \-                18.3
static_offset  pump.offset_ps             at most 10      25.8       29.6         8.9               8.7
off_charge     pump.off_charge_fc         at most 0.5     0.016      0.018        0.013             0.019
lv_max         ring.lv_max_v              at most 1.32    1.202      1.178        \-                1.239
swing          ring.swing_ratio           at least 0.7    0.804      0.696        \-                0.715
steering_tail  ring.tail_min_v            at least 0.3    0.293      0.456        \-                0.427
=============  =========================  ==============  =========  ===========  ================  ================

The divider's 4.5 and 1.2 GHz are the top and bottom of its ladder. The bias bench has no row of its own. It started at every crossing corner (startup_ok = 1) with vmid between 1.390 and 1.408 V and a ring reference of 35.2 uA (ss_cold) to 74.1 uA (ff_hot_low).

Met at every corner where they ran: range_low, range_high, band_overlap, mode_ratio, divider_high, divider_low, off_charge and lv_max.
Missed: drift at ss_cold and ff_hot_low, static_offset at ss_cold and ff_hot_low, swing at ff_hot_low and steering_tail at ss_cold.
Not measured: every ring row at ss_passives_fast, mode_ratio at ff_hot_low and ss_passives_fast, and the divider rows at ss_cold, ss_passives_fast and ff_passives_slow.

Misses
------

steering_tail, ss_cold (0.293 V)
   The lowest tails are in bands 62 and 63 at vctrl = 1.0 V (0.294 and 0.293 V), against 0.321 V in band 31. At the locked corners the -40 C runs are made only in the band that band search keeps, so ss_hot's 0.303 V does not cover the top bands cold. The vctrl-side source sits at 1.0 V less the gate-source voltage of the thick-oxide device, which rises with the band current and with the ss threshold at -40 C. ss_cold has ss_hot's process and supply at -40 C, so this miss lies outside what the locked corners run.

swing, ff_hot_low (0.696)
   The smallest swing is in bands 31 and 32 at vctrl = 1.8 V (3.70 to 3.74 GHz), while the lock band (band 7) keeps 0.727. At 125 C the PTAT swing is at its largest (382 mV) on the lower vcc, which is where ring-stage-swing.rst found the stages closest to the limit. The cause at ff_hot_low was not looked into further.

drift, ss_cold (-13.0 MHz)
   This is ss_hot's miss. The drift runs are made at -40 and 125 C with the same process, supply and passives, and give the same figure (band 46 kept cold reaches 2.4870 GHz at 125 C). See ring-temperature-drift.rst.

drift, ff_hot_low (-3.7 MHz)
   Here the band kept at 125 C (band 7) runs 2.5037 to 2.6338 GHz at -40 C, so 2.5 GHz lies 3.7 MHz below its range. This is the opposite direction to ss_hot's miss. The fine range is the smallest of any corner (1.85%), because the steered current is set by the degeneration while the band current at 125 C is large (3.98 mA at the lock band).

static_offset, ss_cold (25.8 ps) and ff_hot_low (29.6 ps)
   At ss_cold the net charge in phase is +1.18 fC at vctrl = 1.0 V and +0.45 fC at 1.8 V, with a charge slope of 46 uA. At ff_hot_low it is -2.8 fC at both ends, with a charge slope of 94 to 98 uA against a static current of 60.6 uA, and an overlap of 444 ps. The static up and down currents agree within 0.1% at both corners, so the charge comes from the switching. At ff_hot_low the same charge at both ends of vctrl and a slope of 1.6 times the static current point to a timing difference between the up and down drivers at the low vdd, not to the sources' headroom. Both causes are likely, not confirmed.

Failed runs
-----------

Six runs gave no figure. Five stopped in a DC operating point, and the cell bench at ff_hot_low did not finish within its 5 minutes. In the five, ngspice reported a singular matrix at iref_ring or at the internal node of the DAC's input resistor (xd.xrp), the npn13G2 self-heating network received NaN, and gmin and source stepping both failed.

================  ==================  ==================================================
Corner            Bench               Deck that failed
================  ==================  ==================================================
ss_cold           divider             ring_op
ff_hot_low        cell                band-0 operating point, still running at the 5-minute time-out
ss_passives_fast  ring                band_step/step_op (band-step deck)
ss_passives_fast  cell                start/rest_op
ss_passives_fast  divider             ring_op
ff_passives_slow  divider             chain_op
================  ==================  ==================================================

These decks start from fixed node voltages set at the locked corners (for example vload 1.475 V and vbn 0.38 V in the divider's ring_op), and the likely cause is Newton's start at the crossings rather than the circuit. No fix has been tried. The divider, cell and ring benches must converge at these corners before the crossings can be judged.
