Loop static offset and the fb edge at the pfd
=============================================

In the top cell the reference reaches the pfd through two inverters (sg13g2_inv_2 and sg13g2_inv_4) with 15 fF of route on refin.
fb went straight from the last tspc_div2 stage of divider_main into the clock pin of the pfd's sg13g2_dfrbp_1.
The pump testbench drives both pfd inputs through that same inverter pair, so its static offset holds only for equal edges at the pfd.

What was seen
-------------

The settling run of the loop bench at tt (phase-domain ring and divider, transistor bias, pfd, cp, loop_filter and refdiv, with the down vctrl gate XMdvB4 of the cp at 10.25 um) settled with fb 16.5 to 21.1 ps behind the reference over the last 64 cycles (ref-to-fb +18.5 ps mean), outside the 20 ps lock window, so locked was 0 (run build/base_tt of the loop worktree, ``signoff sim signoff/solidquad.toml loop --corner tt -j 1``).
For the same pump the pump testbench predicts a static offset of about +7 to +12 ps.

Cause
-----

The pfd's zero-charge point depends on the shape of the fb edge.
The divider's own fb edge is slow, 120 ps from 10 to 90% at tt (the divider run of the same loop bench run, schematic).
The phase-domain block of the settling run gives fb a tanh edge of 40 ps through 500 ohm and 10 fF, which is neither the divider's edge nor the buffered one.

Scratch copies of the pump testbench's in-phase deck at tt and 1.8 V (build/skew of the main tree, read by its an.py, schematic) replace the fb buffer by other edges:

.. list-table::
   :header-rows: 1

   * - fb edge at the pfd
     - shift of the zero-charge point
     - deck
   * - the reference buffer (as the pump testbench)
     - 0 ps
     - fast.sp
   * - 50 ps ramp through 550 ohm into 10 fF
     - about +6.5 ps
     - slow.sp
   * - 150 ps linear ramp
     - about -16 ps
     - slow120.sp

The loop's static phase offset therefore followed the divider's output edge, and in the settling run the phase-domain block's edge, and the pump testbench could not predict it.

Fix
---

fb now passes through a copy of the reference buffer in the top cell (Xfbbuf1 and Xfbbuf2, 15 fF on fbin) and the pfd is clocked from fbin, so both pfd inputs see equal edges whatever drives them.
The top port fb is still the divider's output.
The settling deck places the same buffer after the phase-domain block, and the pump group of the whole deck's starting state carries it with fb held low, so fbb and fbin start in their own operating point.
The loop bench judges the ref-to-fb error between refin and fbin, and the whole deck places its reference edges against fbin.
The divider delay that the phase-domain block takes is measured at the divider's output, which is still right because the buffer follows the block as it follows the divider.

Runs
----

The run below is ``signoff sim signoff/solidquad.toml loop --corner tt -j 1 --out build/fb_tt`` (settling run on the phase-domain ring and divider with every other block from the schematic, ten-cycle runs wholly from the schematic), with the cp of the present netlists (XMdvB4 at 9.75 um), so its pump differs from that of the run above.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
   * - settling run, ref-to-fb over the last 64 cycles (refin to fbin)
     - +0.5 to +3.4 ps, mean +2.07 ps, 16 ring cycles each
   * - locked
     - 1
   * - spur_dbc
     - -75.9
   * - model_error_pct
     - 16.4
   * - ten-cycle run, fb 30 ps ahead
     - ref-to-fb -33.6 ps at the start and -17.2 ps after ten cycles, net pump charge -9.64 fC
   * - ten-cycle run, fb 30 ps behind
     - ref-to-fb +26.4 ps at the start and +8.5 ps after ten cycles, net pump charge +10.71 fC
   * - power_mw (whole deck, fb 30 ps ahead)
     - 34.7
   * - loop_cpu_min
     - 77.6

In the whole deck's probe at 1.2029 V (build/fb_tt/spec/loop/tt/transistors/probe_1.2029) fb rises from 10 to 90% in 90 ps with the buffer as its load, fbin in 42 ps and refin in 44.5 ps, and the buffer delays fb by 78 ps at half of vdd.
