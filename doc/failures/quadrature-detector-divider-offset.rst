Quadrature detector offset from the averaging divider
=====================================================

What was seen
-------------

The first detector averaged the XOR outputs through 80 k over 40 k rhigh dividers (0.5 um wide, 12 and 6 um2) into an NMOS preamplifier. The divider took the XOR's 5.6 mV a degree down to 1.86 mV a degree, and 40 seeds of the kit's mismatch gave 17.8 mV (9.6 degrees) of offset, one sigma, against a trim span of plus and minus 2.85 degrees (design review table, row Q1). In most chips both trim searches would end at a code limit and the monitor would fault a good chip.

Cause
-----

The kit gives rhigh a sheet mismatch of 5% um, so a 12 um2 resistor differs from its neighbour by about 2%. In a divider that mismatch moves the shifted level by mV directly, and the shift by a third shrinks the signal against it. The NMOS preamplifier (2/0.5 um) and the comparator pair (2/0.13 um) add their own offsets behind the divided signal.

Fix
---

The average is now taken at the XOR's own level (about vcc - 0.25 V) and no resistor in the signal path carries a DC current that sets the level. It feeds an HBT preamplifier whose loads are large rppd resistors, and a two-Vbe shift brings the preamplifier's outputs to a PMOS-input clocked latch in the vdd domain. The design is described in the note Quadrature detector offset, whose 40-seed run at tt (build/detector_offset) gives a threshold sigma of 0.61 degree with swap low and 0.74 degree with swap high.

Attempts
--------

All runs below are of the schematic at tt. The scratch decks are in build/detwork/s1 and drive the detector straight from 50 ohm sources with an ideal 50 uA reference, so only their settling is used here.

.. list-table::
   :header-rows: 1

   * - average
     - run
     - seen
   * - 3 k and 400 fF, then 40 k and 40 fF
     - scratch deck d1 (ngspice, 30 ns)
     - the second pole took about 5.5 ns, because the preamplifier's Miller capacitance (about 60 fF a side at a gain near 15) loads fx
   * - 2 k and 700 fF, then 10 k and 100 fF
     - ``signoff sim benches/long.toml quadrature_detector --corner tt -j 1 --out build/detwork/det1``, stopped after swap low, judged from its waves
     - decisions constant at every error, 5.42 mV a degree, threshold -0.70 degree, but the two sections load each other, their poles came out near 3.5 and 1.2 ns, and 0.51 degree was left at the first decision after the 8.5 degree step
   * - 1 k and 700 fF, then 10 k and 50 fF
     - scratch deck d3 (ngspice, 45 ns)
     - an 8.5 degree step settles within 0.1 degree in about 11.5 ns, kept

The level shift's follower first had its collector on vcc. With the preamplifier fully steered (px near 1.7 V) it would have had 1.58 V from collector to emitter, just under the model's 1.6 V, so a 30 k collector resistor was added before the first testbench run.

The seed bench needed three changes before its run. A decision read 1.5 ns after the clk edge was still between logic levels when the bisection came within about 0.3 mV of the trip point (build/detwork/off1), so it is read 4.5 ns after the edge. The still XOR's own mismatch moved the comparator's input by up to 23 mV, which put the trip point outside a search of plus and minus 16 mV about zero offset, so the search is centred on a zero input. The bisection's vectors, made after the operating point, were lost with each new transient plot and are now made in the constant plot (build/detwork/off2 was the first run to work).
