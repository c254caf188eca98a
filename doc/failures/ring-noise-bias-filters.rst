Filters on the ring's bias lines
================================

The ring's frequency follows the load bias (about -6.4 GHz a volt of vload) and the tail current (0.86 times a relative change of band current with the replica following). The replica and the band dac therefore act as frequency noise sources, and their flicker noise from 10 kHz up to the loop bandwidth (about 4.8 MHz at tt) sets most of the jitter estimate. This note covers the filters placed on vload and vbn to cut that noise, and the limits that were met.

Design
------

The replica's amplifier drives an internal node (vamp), which also gates the replica's own load XML, so the replica loop and its dc level are those of the unfiltered design. The stage, tap and midlevel loads take vload from vamp through XRV (rppd, 50 kohm) with XCV2 (cap_cmim, 8 pF) to vcc, a pole near 400 kHz. The large capacitor keeps the resistor's own thermal noise low, since the filtered noise density of the resistor falls as 1/(R C^2) above the pole. No dc current flows in XRV, so vload keeps the replica's level.

The band dac's diode XND is eight tail units, driven by XPM at the full dac current (XPM equal to XPD). Its current is four times that of the first design, so the relative noise of the mirror reaching the tails falls, while vbn keeps its level. The cost is 96 uA more from vcc.

Stage loads (XM1, XM2 in ring_stage), the tap loads, the midlevel load and the replica's XML use twice the minimum length (0.26 um), with the width doubled so that the replica sets the same resistance. The replica's followers XF1 and XF2 and their current sinks XSF1 and XSF2 have four to sixteen times their former area.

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
     - as above, sinks 8/2 um
     - 100 nV/rtHz
     - XML 77, XSR 31, XRV 28, XPA and XPB 21 each, XSF1 and XSF2 20 each

Failures met
------------

A series rppd between the dac's diode and the tail gates (25 kohm, with 2.4 pF and about 6 pF of gates) put its pole near 720 kHz. Below the pole its thermal noise (20 nV/rtHz) was larger than the mirror noise it filtered. The noise of vbn at 100 kHz rose from 25 to 32 nV/rtHz, and the dac's share of the jitter fell only from 11.27 ps to 6.57 ps, because the vload filter stops the replica from following vbn above 400 kHz. The resistor was removed, and the diode's current raised instead.

The loop's high-pass on oscillator noise is close to first order, so flicker frequency noise adds about equally in every decade from 10 kHz to the loop bandwidth. A filter pole at 400 kHz removes only the top decade. A calculation on the vload spectrum of attempt 3 in doc/failures/model-jitter-limit.rst (not a new simulation) puts more of the replica's share between 100 kHz and 1 MHz than in the rest of the band together. Removing it needs a pole near 30 kHz (a time constant of about 5 us).

The ring bench takes the band-step time constant from a 3 us record with the step at 0.5 us, and fails when the wave has not settled within 2% over the last tenth of the record. That allows a time constant of about 0.8 us at most. The vload filter (0.4 us) in series with the replica's response to the step in vbn already measures about 0.7 us at tt with the series resistor on vbn in place (scratch run build/ringnoise/q1). A lower pole needs a longer record in the ring bench and a band-step wait of about 25 us in pll_ctrl, about 0.2 ms for a band search.

Remaining noise
---------------

What is left of the replica's share is the flicker noise of XML, which must match the stage loads, and of XSR, which must match the tail units. A replica at the full stage current with a full stage load would halve XML's noise power for about 1 mW more (an estimate, not simulated). The ring's own nodes remain at about 4.6 ps, 4.45 ps of it the white noise of a small qmax (14 fC), which only a larger swing or more current can lower.
