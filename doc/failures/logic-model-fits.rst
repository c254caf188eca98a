Stale fits in the logic testbench's model
=========================================

What was seen
-------------

The model of the analog part carried figures typed in from runs a day older than the sign-off run at 2464a0c. Its Icp at ss_hot was 142 uA against 77.2 uA measured, its Kvco 153.6, 90.2 and 215.6 MHz/V against 131.6, 86.0 and 178.7, and its trim step 0.5 degree against the 0.183 degree that the duty bench's trim run measured (design review, row S5). The ring fit's band step, 1/(36 + band), came to 1.79, 1.20 and 2.44% at the lock bands against the ring bench's largest step of 2.57, 2.33 and 2.55%.

Cause
-----

Each figure was copied into the model by hand, and nothing compared it with the runs.

Fix
---

The model reads every fit from tb/analog_fits.toml, which names the run of each figure. The DAC base of the model is set so that its largest band step is the ring bench's. tests/test_analog_fits.py holds every fit that has a row within 10% of doc/signoff_values.csv, a copy of the sign-off run's values, and holds the ring fit's slope at the lock point to the run's Kvco. The trim step, the corrector settling, the bias settling and the loop filter have no figure in that run, and the table names the bench runs they come from.

The configuration carries Kvco, Icp, the band step and the band-step time constant as stretch rows (kvco_lock, icp, band_step and band_settle), so make signoff_values copies the run's values file as it is.

Kvco of the revised ring
------------------------

The clean-clone run at 5ccfe4c on the revised ring gave a Kvco at the lock point (row kvco_lock) of 121.7, 75.4 and 153.0 MHz/V at tt, ss_hot and ff_cold. The loop bench's ring fit of the same run has a slope at its lock point 13% under that at tt and 11% under at ff_cold, beyond the 10% to which the table is held.

.. list-table:: Kvco at the lock point (MHz/V), schematic, netlists of the run at 5ccfe4c
   :header-rows: 1

   * - corner
     - row kvco_lock
     - ring fit's slope
     - one run a side
     - whole-deck probes
   * - tt
     - 121.7
     - 106.3
     - 106.0
     - 107.4
   * - ss_hot
     - 75.4
     - 74.1
     - 75.5
     - 74.1
   * - ff_cold
     - 153.0
     - 135.8
     - 144.6
     - 145.9

The row and the fit come from the model bench and the loop bench of the run. The whole-deck figure is the secant between the loop bench's two probe runs, 0.3 V apart about the lock point, each a run of its own with the pump off. The column of one run a side is the measure now in use (below), run as ``python3 benches/ring.py kvco RUN OUT BAND VCTRL`` at the run's lock band and vctrl with its header and netlist, in build/kvco/lock_tt, lock_ss_hot and lock_ff_cold.

The row took both points of Kvco from one ring run that holds vctrl 0.05 V below the lock point over the first window and 0.05 V above it over the second. Within one run the ring's frequency creeps up while the bias nodes leave the operating point that the run starts from. Held at 1.303 V in band 20 at tt the ring read 2494.02, 2495.16, 2495.89 and 2496.17 MHz in four successive windows (build/kvco/tt_a), and held at 1.403 V it read 2505.14, 2505.72, 2506.35 and 2507.08 MHz (tt_b). The creep of 1.14 MHz into the second window adds 11.4 MHz/V to a slope over 0.1 V, and the second window also keeps part of the step's overshoot (2506.18 MHz after the step against 2505.72 MHz held). At ff_cold the creep was 0.67 to 0.93 MHz a window (ff_a and ff_b). The fit steps vctrl by 0.2 V a window, so the creep weighs half as much on its slope, and the whole-deck probes agree with it.

Kvco is now taken from two runs, one at each of vctrl - 0.1 V and vctrl + 0.1 V, each read in its first window (loaded_ring.kvco). The loop and model benches take it at the three points of the band-search window, and the ring bench at vmid. The model's Kvco comes from these runs until a sign-off run carries the new measure, so it has no row, and tests/test_analog_fits.py holds it to the fit's slope.

The fit stays a quadratic over five points from 1.0 to 1.8 V, because the model runs the ring over the whole range (band search at vmid, drift, a loop driven to a rail). At ff_cold the tuning curve flattens below 1.2 V (112 MHz/V from 1.0 to 1.2 V against 142 to 148 MHz/V above), which a quadratic cannot follow, so the fit's slope at the lock point stays 6% under the local Kvco.

With the new Kvco the model's bandwidth at the lock point falls from 4.13 to 3.54 MHz at tt and from 4.03 to 3.79 MHz at ff_cold (loop_model with the run's Icp and filter), further from the plan's 5 MHz at tt. The settling run's phase-domain ring follows the fit, so model_error_pct, which compared it with a model that took the row's Kvco, falls as well. The run's own settling waves, judged again by the loop bench's judge_settling with the new Kvco (build/kvco/agree_tt, agree_ss_hot and agree_ff_cold), give 12.4, 6.3 and 12.6% against the run's 16.4, 6.4 and 15.2%.

Logic testbench on the refreshed table
--------------------------------------

The table now holds the run at 5ccfe4c with Kvco from one run a side. On it the logic testbench (``signoff sim signoff/solidquad.toml logic --corner tt -j 1 --out build/logic_tt2``, configured) passes 32 of its 33 cases. The case loss_of_lock_band_step fails with band 19 kept where band 18 is nearest. It moves the ring 3% fast after lock, so that one or two band steps relock it, and then expects the band nearest the target at vmid. Near band 20 a band step is 1.7% and the fitted ring reaches 1.7% below its frequency at vmid at 1.0 V, so band 19 relocks at 1.05 V, inside the control range, while band 18 lies nearer the target at vmid. With the ring moved 4% fast, band 19 would need 0.82 V and band 18 relocks at 1.23 V, and the case passes (the case alone through cocotb's runner on a copy of the testbench with that scale, build/tbcheck).

The trim step stays the 5-bit figure of 0.183 degree a code. With the 0.28 um unit's 0.082, 0.086 and 0.073 degree (section PMOS unit of 0.28 um of Delay trim step) four cases failed (build/logic_tt), among them the start at ff_cold with 3.1 degrees of quadrature error, which needs 42 codes of 0.073 degree below code 32, where only 32 exist.

The band-step relock case first failed on this table, because a ring 3% fast (1.78 band steps near band 20) relocks in band 19 at 1.05 V, inside the window, where the case expected the band nearest at vmid (18). The sequencer stops at the first band that locks inside the window, so the case now accepts that band, one or two steps down, and the logic testbench passes 33 of 33 (build/s17_logic).

The table was then typed again from the clean-clone run at 183b4f8, which carries the new Kvco measure in its kvco_lock row, the pump copy of four tail units (Icp 68.0, 91.5 and 57.1 uA) and the band dac at twice its current. The bias settling comes from the bias bench with the ring reference at 100 uA (106.4, 107.4 and 90.8 us), so pll_ctrl's bias wait is now 110 us.
