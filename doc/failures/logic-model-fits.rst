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

Kvco, Icp, the band step and the band-step time constant are bench figures, not rows, so signoff's values file does not carry them. The copy holds them under the rows kvco_lock, icp, band_step and band_settle, typed from the README's text of the same run, and the configuration needs those rows (as stretch rows) before a copy made by signoff can replace it.
