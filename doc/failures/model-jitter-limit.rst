Jitter over the specification's limit
=====================================

What was seen
-------------

The model bench's jitter estimate at tt is 15.56 ps against the specification's 5 ps (stretch 3.5 ps). The architecture's budget (section Budgets) is 2 ps for the ring, 0.4 ps for the bias and 0.3 ps for the loop components. The loop components meet theirs (pump 0.31 ps, filter 0.16 ps, three stated floors of 0.10 ps), while the bias takes 12.78 ps and the ring 8.86 ps. The method is in doc/failures/model-jitter-estimate.rst.

Cause
-----

Bias. Frequency follows the tail current (0.90 times a relative change of band current at the lock band, and the replica follows vbn well past the loop bandwidth), so any relative noise of the tail current is frequency noise. The bias block filters the gates of its output mirrors below 40 kHz, but the devices after those filters are not filtered:

.. list-table::
   :header-rows: 1

   * - part
     - noise at 1 MHz
     - relative tail noise
     - jitter
   * - band dac at vbn (XPM and XND in ring_dac, about 32 uA), 0.6 pF of XCB against about 2.9 kohm of the diode
     - 10.6 nV/rtHz
     - 1.1e-7 /rtHz
     - 11.27 ps
   * - iref_ring output device (XM20 in bias, 50 uA), after the filter on its gate
     - 2.4 pA/rtHz
     - 4.7e-8 /rtHz
     - 5.76 ps
   * - vswing
     -
     -
     - 1.65 ps
   * - vmid through Kvco (48 kohm reference with its 2.4 MHz pole, 144 nV/rtHz at 1 MHz)
     -
     -
     - 0.72 ps

A calculation on the same run's spectra (not a simulation of a changed circuit) shows what a first-order filter on the tail current's noise would leave of the dac and iref_ring shares together: 7.2 ps with its pole at 1 MHz, 2.5 ps at 100 kHz and 0.46 ps at 10 kHz. A filter between the dac's diode and the tails would add to the band-step time constant that the band search waits on (architecture, section Logic).

Ring. Its own estimate splits into 4.47 ps of white noise and 7.65 ps of flicker noise (recomputed from the spectra of the same run). The open-loop phase noise is -77 dBc/Hz at 1 MHz, of which -84.7 dBc/Hz is white. The white part follows from a small qmax (14 fC, 114 mV amplitude on 123 fF) against about 9.5 pA/rtHz at each node, mostly collector shot noise. The flicker part comes from the current noise into each node rising to 50 pA/rtHz at 1 MHz, and it rests on Gamma dc, the least certain figure of the estimate (doc/failures/model-jitter-estimate.rst). The devices that carry the flicker noise have not been ranked yet. Likely ones are the minimum-length load pmos (0.13 um) and the 1 um tail units.

Fix
---

The ring and bias cells are not changed by this note. The fix lies in those cells: the tail current's noise filtered after the last mirror device (or carried by more current in the dac's diode), and a ring with less flicker noise at its nodes and a larger qmax.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - attempt
     - run
     - result
   * - 1
     - ``signoff sim signoff/solidquad.toml model --corner tt -j 2 --out build/jitter/m1``, schematic, ring and bias as on the branch
     - jitter_ps 15.56 (ring 8.86, bias 12.78, pump 0.31, filter 0.16, floors 0.10 each), missed
