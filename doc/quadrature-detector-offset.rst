Quadrature detector offset
==========================

quad_detector compares the delivered I and Q with an HBT Gilbert XOR and tells pll_ctrl, once a clk cycle, whether Q lags I by more than 90 degrees. The trim search needs the detector's input-referred offset to stay within a third of the trim span, so the signal path has no resistive divider and the gain comes before any offset of note.

Design
------

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - level at tt
     - current
   * - port mux and swap
     - kit transmission gates, capacitive coupling of about 0.3 into the bases
     - bases at 0.86 and 0.56 vcc
     - none
   * - Gilbert XOR
     - six npn13G2 (Nx=1), 1 k rppd loads of 4/14 um
     - outputs between vcc - 0.5 V and vcc
     - about 0.45 mA
   * - average
     - 1 k rppd and 700 fF, then 10 k rhigh and 50 fF with the preamplifier's input
     - vcc - 0.23 V
     - none
   * - preamplifier
     - four separate npn13G2 a side, 20 k rppd loads of 1/70 um, gain near 15
     - outputs near vcc - 0.37 V
     - 40 uA
   * - level shift
     - a follower and a diode a side, 40 k rhigh to ground
     - near 0.65 V
     - 2 x 10 uA
   * - latch
     - PMOS-input clocked latch (input pair 4/0.5 um), two equal inverters, NAND hold latch
     - vdd domain
     - switching only

The kit draws each npn13G2's emitter area on its own, with 10% sigma whatever its Nx, so a pair of single devices has about 3.7 mV of offset. Four devices a side bring the preamplifier to about 1.9 mV. The XOR's own Vbe offsets move the edges of one input in opposite directions, which leaves the average unchanged to first order at 90 degrees.

Ports are unchanged (i, ib, q, qb, swap, clk, out, ibias, vcc, vdd, gnd). With swap high the XOR sees q, qb, ib and i, so its output inverts, and pll_ctrl inverts qd_out. The cell holds two subcircuits of its own, quad_detector_average (mux, bias, XOR and average) and quad_detector_decide (preamplifier, shift and latch), so that the offset testbench can put a source between them.

Every low-voltage device is in the vdd domain and sees at most vdd across any terminal pair. At the tt operating point (scratch deck build/detwork/s1/d3, ideal 50 uA reference) the largest npn13G2 collector-emitter voltage is about 1.4 V, on the preamplifier's tail (ptail at 1.57 V), and the XOR's switching quad reaches about 1.2 V when a side is off. The follower has a 30 k collector resistor, so that it stays near 1.25 V with the preamplifier fully steered.

Testbench at tt
---------------

The detector testbench (bench quadrature_detector of benches/long.toml) is described in the note Quadrature detector decisions alternate near the threshold. Its two swap states now run one after the other. The figures come from

::

   signoff sim benches/long.toml quadrature_detector --corner tt -j 1 --out build/detwork/det2

(schematic with estimated wire, no mismatch, at commit 25b65a9, 32.7 CPU-minutes in one ngspice process at a time).

.. list-table::
   :header-rows: 1

   * - figure
     - swap low
     - swap high
   * - errors with a decision that changed between edges
     - 0 of 8
     - 0 of 8
   * - decisions against the sign of the average
     - 0
     - 0
   * - slope of fx minus fy
     - 5.420 mV a degree
     - -5.411 mV a degree
   * - threshold (error at which the average crosses zero)
     - -0.714 degree
     - +0.737 degree
   * - settling after an 8.5 degree step, within 0.1 degree
     - 32.6 ns
     - 32.7 ns
   * - left at the first decision after that step
     - 0.145 degree
     - 0.145 degree
   * - ripple on fx minus fy, half peak to peak
     - 631 uV
     - 635 uV
   * - kickback, 0.2 to 1.2 ns after an edge
     - 132 uV
     - 129 uV
   * - change of the average from one edge to the next, settled
     - 33 uV
     - 42 uV
   * - detector current from vcc
     - 573 uA
     - 573 uA
   * - detector current from vdd
     - 7.7 uA
     - 6.6 uA

.. list-table:: Decisions at each clk edge
   :header-rows: 1

   * - error
     - swap low, fx minus fy
     - decisions
     - swap high, fx minus fy
     - decisions
   * - +8 degrees
     - +47.05 mV
     - 1 1
     - -38.83 mV
     - 0 0
   * - -0.5 degrees
     - +1.16 mV
     - 1 1 1
     - +6.70 mV
     - 1 1 1
   * - +0.5 degrees
     - +6.73 mV
     - 1 1 1
     - +1.14 mV
     - 1 1 1
   * - -8 degrees
     - -39.17 mV
     - 0 0 0
     - +47.22 mV
     - 1 1 1
   * - +0.5 degrees
     - +6.72 mV
     - 1 1 1
     - +1.13 mV
     - 1 1 1
   * - -0.5 degrees
     - +0.95 mV
     - 1 1 1
     - +6.90 mV
     - 1 1 1
   * - +1 degrees
     - +9.13 mV
     - 1 1 1
     - -1.26 mV
     - 0 0 0
   * - -1 degrees
     - -1.45 mV
     - 0 0 0
     - +9.30 mV
     - 1 1 1
   * - +0 degrees
     - +3.84 mV
     - 1 1
     - +4.01 mV
     - 1 1

Every error gives the same decision at each of its clk edges in both swap states, including errors 0.2 to 0.3 degree either side of the threshold, and no decision disagrees with the sign of the settled average. The bench's settling figure is set by one excursion of the two-period average at a clk edge, after the 0.5 to -8 degree step. The threshold moves by 1.45 degrees between the swap states and their mean is +0.012 degree. The average itself is within 0.1 degree of its settled value 13.4 to 14.2 ns after each 8.5 degree step with swap low, and 0.15 degree is left at the first decision, as with the first detector. A slower tail of about 0.04 degree is still there at the end of the 38 ns hold (-0.5 degree reads 1.155 mV after the step from +8 degrees and 0.954 mV after +0.5 degree).

The detector draws about 573 uA from vcc and 8 uA from vdd at 78 MHz, besides the 50 uA reference that the bias cell delivers into ibias.

Offset over 40 seeds
--------------------

``make detector_offset`` runs bench quadrature_detector_offset at tt over 40 mismatch samples of the kit (seeds 1 to 40, two at a time) and prints the table below. Each sample is one ngspice session, so the same devices serve every part of it.

1. With the inputs still, the XOR sits at its balanced point. A DC source between the average and the preamplifier (zero outside this step) is set by a 10-step bisection about a zero comparator input, one clk edge a step, each from the operating point. The trip point is taken midway between the last inputs decided low and high, within 31 uV.
2. The inputs then run at 2.5 GHz for 14 ns at 0 degrees and 12 ns at +2 degrees with swap low, and 14 ns at +2 degrees with swap high. The average at the preamplifier's input is taken over the last two ring periods of each.
3. The slope comes from the two swap-low levels. The threshold in each swap state is the error at which the average meets the trip point, with swap high's slope taken as the opposite of swap low's.

The figures come from ``make detector_offset`` at commit 7b2d3cb (schematic with estimated wire, kit mismatch, build/detector_offset), 59.5 CPU-minutes in all. Thresholds are in degrees of Q's lag beyond 90 degrees, the sigma is the sample standard deviation over the 40 seeds, and worst is the value of largest magnitude.

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - worst
   * - threshold, swap low
     - -0.84 degree
     - 0.61 degree
     - -2.37 degrees
   * - threshold, swap high
     - +0.70 degree
     - 0.74 degree
     - +2.24 degrees
   * - mean of the two thresholds
     - -0.07 degree
     - 0.29 degree
     - -0.71 degree
   * - slope at the preamplifier's input
     - 5.12 mV a degree
     - 0.16 mV a degree
     - 5.57 mV a degree
   * - comparator trip point
     - +0.05 mV
     - 2.13 mV
     - -5.22 mV
   * - change of the average over its last 0.8 ns
     - 0.021 degree
     - 0.005 degree
     - 0.037 degree

The input-referred offset is within the 1 degree (one sigma) of the architecture in both swap states, against 9.6 degrees before. The comparator's trip point alone accounts for about 0.42 degree of it (2.13 mV at 5.12 mV a degree). The rest comes from the XOR and the average, and changes sign with the swap, so the mean of the two thresholds spreads by only 0.29 degree. The worst of the 40 seeds in one swap state is 2.37 degrees, slightly more than a third of the plus and minus 6.5 degrees that the trim is to span at ff_cold. The trim span of today's out_buffer (plus and minus 2.85 degrees, design review table, row Q1) is still short of that.

What the short form leaves out: the clocks come from 50 ohm sources with 40 ps edges and 50 fF of wire, not from the out_buffer's last inverters with the lane loads, so its systematic threshold differs from the testbench's. The comparator decides from reset after one clk edge, while in operation it runs every 12.8 ns. Kickback and the decision at every clk edge are left to the testbench. The swap-high slope is not measured, and the seeds cover tt only.
