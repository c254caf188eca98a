Clean-clone run over its two hours
==================================

The clean-clone run of ``.ci/run`` on commit 8e55b8d (2026-12-21) was stopped by CI at 7200 s, while the
sign-off run's faults check was still going, so it printed no verdict.

What was seen
-------------

The run folders of that clone give the times below (start of the first run to the last file written).

.. list-table::
   :header-rows: 1

   * - part
     - from
     - to
     - wall time
   * - spec check, three benches at a time
     - 01:30
     - 02:46
     - 76 min
   * - fault retry_counter (logic bench)
     - 02:46
     - 02:49
     - 3 min
   * - fault filter_resistor, model bench at tt
     - 02:46
     - 02:59
     - 13 min
   * - same, ss_hot
     - 02:59
     - 03:10
     - 11 min
   * - same, ff_cold
     - 03:10
     - not finished
     -

In the spec check the benches ran in the order of the specification's rows, so the three loop corners
started 37 minutes in and ended at 02:39. Each fault copy runs its row's benches one corner after another
with one job, and the model bench ran its block runs one ngspice process at a time: 3.3 minutes of
lock-point search, where each of three interpolation steps waited for one band, then about 7 minutes of
tuning, division, gain and pump runs and, at tt, 3 minutes of noise runs.

Cause
-----

The model bench was written for the spec check, where other benches fill the cores beside it. In the
fault copy nothing runs beside it, so its serial block runs set the wall time, about 35 minutes for the
three corners.

Fix
---

- The lock-point search probes three bands a round (the interpolated guess and the two below it, since
  the guess landed one to two bands high at every corner), so the bracket is found in one round after
  the end bands instead of three.
- The model bench runs its block runs side by side, three ngspice processes at a time, and the pump bench
  runs its two ladders, its two off-charge runs and its static run the same way.
- The sign-off run takes four benches at a time instead of three.

Scratch runs of the changed benches (schematic, on a machine loaded with nine to twelve other processes)
printed the same figures as the clean-clone run.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - wall time, clean-clone run
     - wall time, scratch run
     - run
   * - model, ss_hot
     - 9.6 min
     - 6.9 min
     - build/model_ss
   * - model, tt (with the noise runs)
     - 11.8 min
     - 12.0 min, of which 1.8 min before the bench started
     - build/model_tt
   * - pump, ff_cold
     - 6.4 min
     - 5.9 min
     - build/pump_ff

The loaded machine hides most of the gain in these runs. In the scratch run at tt the three probes of the
search's second round took 90 seconds each against about 33 seconds in the clean-clone run.

Result
------

The clean-clone run of 2026-12-21 at commit 2464a0c finished in 4207 s (70 minutes). Its spec check took 3458 s, with the three loop corners running side by side late in it (29.5 to 32.1 minutes each), and its faults check 729 s, with the model bench's corners of the filter-resistor fault running side by side. It ended in SIGNOFF OPEN, every failure on the pending list, and both faults caught.
