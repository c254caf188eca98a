Jitter over the specification's limit
=====================================

What was seen
-------------

The model bench's jitter estimate at tt was first 24.22 ps against the specification's 5 ps (stretch 3.5 ps), with the replica at 19.77 ps, the bias at 12.78 ps and the ring's own nodes at 5.67 ps, and the loop components within their budget (pump 0.31 ps, filter 0.16 ps, three stated floors of 0.10 ps). On the present design it is 10.19 ps (attempt 8): the replica 7.84 ps, the ring 5.55 ps and the bias 3.39 ps, against the architecture's budget (section Budgets) of 1.1 ps for the replica, 4.0 ps for the ring's nodes and 1.0 ps for the bias and DAC currents. The method is in doc/failures/model-jitter-estimate.rst.

Cause
-----

Frequency follows both the tail current (0.90 times a relative change of band current) and the load bias (-6.94 GHz/V of vload), so the noise of the circuits that set them is frequency noise. The bias block filters the gates of its output mirrors below 40 kHz, but neither the devices after those filters nor the replica are filtered. The parts below come from run build/jitter/m2. The leading devices come from ngspice's per-device noise summary at 1 MHz on that run's noise decks (scratch runs in build/jitter/contrib2), and they add in power.

.. list-table::
   :header-rows: 1

   * - part
     - noise at 1 MHz
     - leading devices at 1 MHz
     - jitter
   * - replica at vload (ring_replica)
     - 67 nV/rtHz
     - flicker of XML (lv pmos 3/0.13 um) 52 nV/rtHz, of the followers XF1 and XF2 21 nV/rtHz each, and XSR 14 nV/rtHz in all
     - 19.77 ps
   * - band dac at vbn (ring_dac, about 32 uA in XPM and XND), 0.6 pF of XCB against about 2.9 kohm of the diode
     - 10.6 nV/rtHz, 1.1e-7 /rtHz of tail current
     -
     - 11.27 ps
   * - iref_ring output device (XM20 in bias, 50 uA), after the filter on its gate
     - 2.4 pA/rtHz, 4.7e-8 /rtHz of tail current
     -
     - 5.76 ps
   * - vswing
     -
     -
     - 1.65 ps
   * - vmid through Kvco (48 kohm reference with its 2.4 MHz pole)
     - 144 nV/rtHz
     -
     - 0.72 ps
   * - ring nodes, vload and vbn held
     - 26 pA/rtHz into each node, 9.4 pA/rtHz of it white
     - flicker of the stage's load pmos XM1 (lv pmos 6/0.13 um) 24 pA/rtHz at the first bias point
     - 5.67 ps (4.45 white, 3.51 flicker)

A calculation on the same spectra (not a simulation of a changed circuit) shows what a first-order filter on the tail current's noise would leave of the dac and iref_ring shares together: 7.2 ps with its pole at 1 MHz, 2.5 ps at 100 kHz and 0.46 ps at 10 kHz. A filter between the dac's diode and the tails would add to the band-step time constant that the band search waits on (architecture, section Logic). The replica's noise reaches every load directly, so it needs less flicker noise in the replica itself (longer devices than 0.13 um) or a filter on vload well below the loop bandwidth.

The ring's own nodes give -84.7 dBc/Hz of white phase noise at 1 MHz open loop, from a small qmax (14 fC, 114 mV amplitude on 123 fF) against about 9.4 pA/rtHz at each node, mostly collector shot noise. Their white share alone (4.45 ps) is over the ring's 2 ps budget.

Fix
---

The load bias is filtered outside the replica loop, the replica's followers are four parallel units, and the band dac's diode runs at four times its former current (doc/failures/ring-noise-bias-filters.rst). The filters are limited by the band-step settling that the band search waits on, so the replica's and the dac's flicker noise below about 400 kHz remains. Loads of twice the minimum length lowered the estimate further but moved the band ends and the swing at ss_hot out of their rows, and were taken out. The rest of the miss is the replica's load device and the ring's own nodes, whose white share needs a larger swing or more current.

Attempts
--------

The first two runs are of the same ring and bias. The second takes the replica's noise as a common frequency noise, where the first had counted it at every node as if uncorrelated. The later runs change the ring as listed.

.. list-table::
   :header-rows: 1

   * - attempt
     - run
     - result
   * - 1
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 2 --out build/jitter/m1``, schematic
     - jitter_ps 15.56 (ring with the replica inside 8.86, bias 12.78, pump 0.31, filter 0.16, floors 0.10 each), missed
   * - 2
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 2 --out build/jitter/m2``, schematic
     - jitter_ps 24.22 (replica 19.77, bias 12.78, ring 5.67, pump 0.31, filter 0.16, floors 0.10 each), missed
   * - 3
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 2 --out build/ringnoise/m1``, schematic. vload filtered by 50 kohm and 8 pF (400 kHz) outside the replica loop, 25 kohm in series between the dac's diode and the tail gates with 2.4 pF at the gates, replica followers 8/1.8 um
     - jitter_ps 13.34 (replica 9.64, bias 7.12 of which dac 6.57, iref 2.20, vswing 1.48, vmid 0.69, ring 5.83, pump 0.29, filter 0.15), missed
   * - 4
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 2 --out build/ringnoise/m2``, schematic. As 3, with stage, tap, midlevel and replica loads at 0.26 um and twice the width, delay capacitors 7.33 um a side
     - jitter_ps 9.03 (bias 5.86 of which dac 5.37, iref 1.83, vswing 1.28, vmid 0.70, replica 5.10, ring 4.58, pump 0.31, filter 0.16), missed
   * - 5
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 2 --out build/ringnoise/m3``, schematic. As 4, with the series resistor at vbn removed, the dac's diode at eight tail units and the full dac current, replica followers 8/1.8 um and their sinks 8/2 um
     - jitter_ps 7.95 (replica 5.19, ring 4.74, bias 3.70 of which dac 2.72, iref 1.97, vswing 1.38, vmid 0.72, pump 0.31, filter 0.16), missed. The followers raised the Vce of the replica's amplifier to 1.65 V, so they were replaced
   * - 6
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/ringnoise/m4``, schematic. As 5, with the replica's followers, cascodes and sinks as four parallel copies of the former devices
     - jitter_ps 7.97 (replica 5.20, ring 4.74, bias 3.71 of which dac 2.72, iref 1.97, vswing 1.38, vmid 0.72, pump 0.31, filter 0.16, floors 0.10 each), missed. The ring bench then missed swing at ss_hot (0.696, build/ringnoise/ring2_ss_hot) and moved the frequency of the end bands by up to 2.3% at tt (build/ringnoise/ring2_tt), so the longer loads were taken out again
   * - 7
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/ringnoise/m5``, schematic. As 6, with every load back at 0.13 um and the delay capacitors at 7.7 um, the present design
     - jitter_ps 11.24 (replica 8.87, ring 5.67, bias 3.92 of which dac 2.91, iref 2.10, vswing 1.40, vmid 0.72, pump 0.31, filter 0.16, floors 0.10 each), missed. Lock band 20 at vctrl 1.552 V, Kvco 152.7 MHz/V, Icp 60.8 uA, bandwidth 4.44 MHz, peaking 0.48 dB
   * - 8
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/modelwork/m_tt``, schematic. The ring with a follower on every node, the filter at 48 k, 15 pF and 0.31 pF, and the ring's share taken from differential and common-mode charge with the correlation of the two sides
     - jitter_ps 10.19 (replica 7.84, ring 5.55 of which 4.48 white and 3.28 flicker, bias 3.39 of which dac 2.56, iref 1.82, vswing 1.14, vmid 0.55, pump 0.35, filter 0.16, floors 0.10 each), missed. Lock band 22 at vctrl 1.442 V, Kvco 126.4 MHz/V, Icp 53.5 uA, bandwidth 4.39 MHz, peaking 0.52 dB
   * - 9
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/ringwork/model_tt``, schematic. The revised ring (node followers, stop switch, 1 Mohm vload filter, fold mirror 40/2 um, twice the stage current) with the first loop's filter (doc/failures/ring-revised-plan.rst)
     - jitter_ps 5.21 (ring 4.55, replica 1.91, bias and dac 1.61, pump 0.31, filter 0.16, floors 0.09 each), missed. Not kept, because that ring missed drift and steering_tail at ss_hot, and with the fold mirror back at 20/0.5 um, a wider steering pair and the wider loop's filter the pump's static offset at ss_hot was 11.46 ps against 10
   * - 10
     - clean-clone run of ``.ci/run`` at commit 6452fb1 (model bench at tt, schematic). The first loop's ring and filter, with the ring's share taken from differential and common-mode charge
     - jitter_ps 13.84 (replica 11.10, ring 6.73, bias 4.78 of which dac 3.55, iref 2.57, vswing 1.75, vmid 0.74, pump 0.30, filter 0.16, floors 0.09 each), missed. fom_db -202.6 on 28.6 mW of the whole deck. The ring's share rises from 6.35 ps with the correlation of the two sides counted
   * - 11
     - clean-clone run of ``.ci/run`` at commit 5ccfe4c (model bench at tt, schematic). The revised ring in the netlists (node followers, stop switch, 1 Mohm vload filter, twice the stage current, 188 fF delay capacitors, fold mirror 20/0.5 um) with the 48 k, 15 pF and 0.24 pF filter, bandwidth 4.13 MHz at the lock point
     - jitter_ps 4.42 (ring 3.99, bias and dac 1.30, replica 1.30, pump 0.35, filter 0.16, floors 0.10 each), met. fom_db -211.8 on 34.2 mW of the whole deck
