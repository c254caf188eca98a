Duty testbench on ring taps
===========================

The duty testbench of the sign-off still drives one out_buffer at mid-code from a bench tap driver with an ideal 1 mA tail and exact 50% pulses, and prints no I-to-Q duty difference (design review Q5). A testbench that drives both buffers from ring_tap cells on the bias cell, the ring's band DAC and load replica, with the lane loads of the top cell (four sg13g2_inv_4 inputs and 50 fF on every output), was written and run, and is not yet the testbench of the duty row. This note gives what it showed.

Testbench
---------

The tap inputs are driven at the level and swing of a ring node (vcc to vswing) through the 620 ohm of a stage load, Q a quarter period behind I. The I trim is tied to code 32 as in the top cell. Q starts at code 0 and steps to code 63 after the first window, so both ends of the trim and the step response of the Q corrector are seen in one run. Both comparators are read with the threshold shifted up and down after the second window.

.. list-table:: Timeline
   :header-rows: 1

   * - time (ns)
     - event
   * - 0
     - start, both correctors preset near balance
   * - 70 to 78
     - first window, Q at code 0
   * - 78.5
     - Q trim steps to code 63
   * - 183.5 to 225
     - second window, Q at code 63, threshold shifts and reads

From a plain operating point with static inputs each integrator sits at a rail and needs about 100 ns to slew back. The testbench therefore starts with the averages (avgp, avgn, avgk) at the target share of vdd and each integrator at its mirror diode's voltage, taken from a short first run with the averages held. The corrector's step response after the trim change is then measured from a settled state, which is the figure that the sequencer's wait needs.

What was seen
-------------

The first run, without the preset start and with 10 ps steps, did not finish within the testbench's 10 minutes at tt (n1_tt). With the preset start and 20 ps steps a nominal sample took 529 CPU-seconds at tt (n2_tt), against the 3 CPU-minutes planned, because the two buffers' edges set most of the time steps whatever the largest step allowed.

With the 6-bit trim of 1.1 um units the correctors rang (n2_tt). The complementary outputs swung by about 0.5% (I) and 1.3% (Q) about their mean with a period near 40 ns, and Q had not settled 140 ns after the trim step. The same deck with the 5-bit cell of 0.55 um units (scratch/oldcell_tt, the deck of n2_tt with that cell, run by hand) settled without ringing.

.. list-table:: Ring-tap testbench at tt, schematic, no mismatch
   :header-rows: 1

   * - trim
     - error_pct
     - I-to-Q duty difference (%)
     - settling after the trim step (ns)
     - I-to-Q spacing, lowest and highest code (deg)
     - run
   * - 6 bits, 1.1 um units
     - 0.42
     - 0.73
     - not settled
     - 83.83, 95.05
     - n2_tt
   * - 5 bits, 0.55 um units
     - 0.37
     - 0.11
     - 27.5
     - 86.74, 91.99
     - scratch/oldcell_tt

The runs are ``signoff sim signoff/solidquad.toml duty --corner tt -j 1 --samples 0`` in build/bufwork/ of the buffer worktree, and the scratch run is that deck run in ngspice by hand. In the second run the first window at 70 ns came before the I corrector had fully settled (49.56 to 49.79% there, 50.00% from 126 ns), so its error_pct is high by about 0.3%.

Causes
------

1. The cost comes from two buffers over 225 ns. The first window cannot come much earlier, and the second must wait for the step response.
2. Four times the trim capacitance at mid-code (35 um of gate on p2 and n2 against 8.8 um) changed the corrector's loop enough to ring. The corrector was tuned with the lighter node (doc/failures/duty-corrector-settling.rst).

Next steps
----------

The trim unit stays at the load the corrector was tuned for (doc/failures/duty-trim-step.rst) until the corrector is tuned for the heavier node. The ring-tap testbench must come within the testbench's 10 minutes with margin at ss_hot before it can carry the duty row, and then be run with six mismatch samples at tt, ss_hot and ff_cold.
