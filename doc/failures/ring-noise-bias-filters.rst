Filters on the ring's bias lines
================================

The ring's frequency follows the load bias (about -6.9 GHz a volt of vload) and the tail current (0.90 times a relative change of band current with the replica following). The replica and the band dac therefore act as frequency noise sources, and their flicker noise from 10 kHz up to the loop bandwidth (about 4.4 MHz at tt) sets most of the jitter estimate.

Design
------

The replica's amplifier drives an internal node (vamp), which also gates the replica's own load XML, so the replica loop and its dc level are those of the unfiltered design. The stage, tap and midlevel loads take vload from vamp through XRV (rppd, 50 kohm) with XCV2 (cap_cmim, 8 pF) to vcc, a pole near 400 kHz. The large capacitor keeps the resistor's own thermal noise low, since the filtered noise density of the resistor falls as 1/(R C^2) above the pole. No dc current flows in XRV, so vload keeps the replica's level.

The band dac's diode XND is eight tail units, driven by XPM at the full dac current (XPM equal to XPD). Its current is four times that of the first design, so the relative noise of the mirror reaching the tails falls, while vbn keeps its level. The cost is 96 uA more from vcc.

The replica's followers XF1 and XF2, their cascodes and their current sinks XSF1 and XSF2 are each four parallel copies of the former device, which keeps the level shift and halves their flicker noise at the amplifier's inputs for another 96 uA or so.

Results
-------

Per-device noise of vbn and vload at 100 kHz, .noise of the model bench's own decks rerun with a per-device summary (scratch runs in build/ringnoise/contrib), schematic:

.. list-table::
   :header-rows: 1

   * - node
     - design
     - total
     - leading devices
   * - vbn
     - 25 kohm in series to the tail gates, diode at 32 uA
     - 32 nV/rtHz
     - the series rppd 20, XND 17.5, XPM 15.1, XPD 7.4
   * - vbn
     - no series resistor, diode at 128 uA
     - 15.1 nV/rtHz
     - XND 8.8, XPM 7.6, XPD 7.5, XREF 5.0
   * - vload
     - filtered, loads at 0.26 um, sinks 4/1 um
     - 108 nV/rtHz
     - XML 77, XSF1 and XSF2 34 each, XSR 31, XRV 28
   * - vload
     - as above, followers 8/1.8 um and sinks 8/2 um
     - 100 nV/rtHz
     - XML 77, XSR 31, XRV 28, XPA and XPB 21 each, XSF1 and XSF2 20 each

Operating points
----------------

Ring bench figures of the design before these changes and of the present one, schematic with estimated wire. The earlier tt column is build/ringnoise/ring0_tt, and the earlier ss_hot and ff_cold columns are the project's table (build/osc/final_ss and final_ff). The present columns are build/ringnoise/ring3_tt, ring3_ss_hot and ring3_ff_cold.

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt
     - ss_hot before
     - ss_hot
     - ff_cold before
     - ff_cold
   * - fmin_ghz
     - 1.6035
     - 1.6034
     - 1.216
     - 1.2162
     - 2.151
     - 2.1507
   * - fmax_ghz
     - 4.063
     - 4.0575
     - 2.859
     - 2.8557
     - 5.355
     - 5.3462
   * - overlap_mhz
     - 49.33
     - 44.72
     - 29.7
     - 27.34
     - 76.9
     - 68.50
   * - drift_margin_mhz
     - 35.44
     - 32.26
     - -6.73
     - -9.24
     - -6.51
     - -9.75
   * - swing_ratio
     - 0.7393
     - 0.7398
     - 0.701
     - 0.7015
     - 0.755
     - 0.7559
   * - lv_max_v
     - 1.249
     - 1.249
     - 1.192
     - 1.1924
     - 1.305
     - 1.3045
   * - tail_min_v
     - 0.3719
     - 0.3719
     - 0.304
     - 0.3037
     - 0.399
     - 0.3993
   * - band_settle_ns
     - 13.36
     - 425.8
     - 19.16
     - 520.8
     - 11.36
     - 343.7

At tt the frequency at every band and vctrl run lies 0.01 to 0.28% below its former value. The ring bench's nearest band to 2.5 GHz at vmid changed from 20 to 21 with that shift, so its kvco_mhz_v (131.06 against 139.13 MHz/V) and ring_ma (3.501 against 3.244 mA) are taken at another band. Of the ring current, 0.19 mA is new (the dac's diode and the replica's followers, about 0.48 mW). The band-step time constant is now set by the vload filter, and pll_ctrl waits 204 cycles (2.6 us) after a band change.

Longer loads
------------

Stage, tap, midlevel and replica loads at twice the minimum length (0.26 um, twice the width, delay capacitors trimmed to 7.33 um a side) lowered the jitter estimate from 13.3 to 9.0 ps in model-jitter-limit's attempts 3 and 4. Their gate capacitance follows vload and so the band, and the tuning curve narrowed from a span of 2.53 to 2.43. At tt the frequency moved by +1.4 to +1.7% in bands 0 and 1 and by -2.2 to -2.3% in bands 62 and 63 (build/ringnoise/ring2_tt), the drift margin fell from 35.4 to 7.3 MHz, and at ss_hot swing fell to 0.696, below its row (build/ringnoise/ring2_ss_hot). They were therefore taken out again. Keeping them needs both ends of the range and the swing at ss_hot restored first, which was not attempted.

A larger swing would lower the ring's white share, which goes about as 1/qmax. Doubling the swing at the same frequency needs about twice the tail current (about 8 mW more at the lock band) and twice the loads' drop, with lv_max already at 1.249 V of its 1.32 V. That estimate was not simulated, and vswing is set in the bias cell.

Failures met
------------

A series rppd between the dac's diode and the tail gates (25 kohm, with 2.4 pF and about 6 pF of gates) put its pole near 720 kHz. Below the pole its thermal noise (20 nV/rtHz) was larger than the mirror noise it filtered. The noise of vbn at 100 kHz rose from 25 to 32 nV/rtHz, and the dac's share of the jitter fell only from 11.27 ps to 6.57 ps, because the vload filter stops the replica from following vbn above 400 kHz. The resistor was removed, and the diode's current raised instead.

The loop's high-pass on oscillator noise is close to first order, so flicker frequency noise adds about equally in every decade from 10 kHz to the loop bandwidth. A filter pole at 400 kHz removes only the top decade. A calculation on the vload spectrum of attempt 3 in doc/failures/model-jitter-limit.rst (not a new simulation) puts more of the replica's share between 100 kHz and 1 MHz than in the rest of the band together. Removing it needs a pole near 30 kHz (a time constant of about 5 us).

The ring bench takes the band-step time constant from a 3 us record with the step at 0.5 us, and fails when the wave has not settled within 2% over the last tenth of the record. That allows a time constant of about 0.8 us at most. The vload filter (0.4 us) in series with the replica's response to the step in vbn already measures about 0.7 us at tt with the series resistor on vbn in place (scratch run build/ringnoise/q1). A lower pole needs a longer record in the ring bench and a band-step wait of about 25 us in pll_ctrl, about 0.2 ms for a band search.

Followers of 8/1.8 um with sinks of 8/2 um carried more current at a larger gate voltage, so the amplifier's common emitter fell from 0.40 to 0.22 V and the Vce of XQA rose from 1.45 to 1.65 V at tt (ring bench runs build/ringnoise/ring0_tt and ring_tt, band 62), above the 1.6 V at which the kit warns. Parallel copies of the former devices replaced them, and the common emitter returned to 0.47 V at the lock band (scratch run build/ringnoise/q_a7 against the lock run of build/ringnoise/ring0_tt).

Remaining noise
---------------

What is left of the replica's share is the flicker noise of XML, which must match the stage loads, and of XSR, which must match the tail units. A replica at the full stage current with a full stage load would halve XML's noise power for about 1 mW more (an estimate, not simulated). The ring's own nodes remain at 5.67 ps, 4.45 ps of it the white noise of a small qmax (14 fC), which only a larger swing or more current can lower.
