Delay trim step
===============

The Q out_buffer's delay trim loads p2 and n2 with binary groups of PMOS gates whose channels end on the trim bits, so a high bit adds gate capacitance while the node is low. The I buffer's trim is tied to code 16. The plan asks for 0.5 degree a code and plus or minus 8 degrees of range (architecture, section Budgets).

The trim deck (benches/duty_trim.sp) holds both buffers with their lane loads on ring tap stand-ins a quarter period apart. Both start at code 16 for 100 ns, and the Q trim then steps to code 8 and to code 24 for 40 ns each. The spacing from a rising edge of I to the next rising edge of Q is averaged over the last 20 ns of each segment. It runs by hand from a finished duty run, for example ``python3 benches/duty.py trim build/duty2/d9_tt/spec/duty/tt build/duty2/trim_tt``.

.. list-table:: I-to-Q spacing at tt, schematic, no mismatch
   :header-rows: 1

   * - trim unit
     - code 8 (deg)
     - code 16 (deg)
     - code 24 (deg)
     - step (deg a code)
     - run
   * - 0.55 um x 0.13 um
     - 88.54
     - 90.01
     - 91.47
     - 0.183
     - trim_tt
   * - 1.55 um x 0.13 um
     - 87.09
     - 90.06
     - 93.17
     - 0.380
     - trim_tt_wide

The drawn unit of 0.55 um gives 0.183 degree a code, so the 31 codes span about 5.7 degrees against the 16 wanted. The step grows less than the unit width, because the gates add to a node whose own capacitance is fixed. Both runs are scratch runs in build/duty2/ and take their netlist from run d9, whose cell differs from the final one only in the integrator's degeneration and capacitor and in the width of the tap resistors. The 1.55 um run is a scratch netlist with the unit's width changed and its junction areas left as drawn.

The unit has not been resized. Every duty run so far has the buffer at code 16, where a wider unit adds about 16 units of load to p2 and n2, so the duty testbench must be repeated at every corner with the new unit. By extrapolation a unit near 2.3 um would reach 0.5 degree a code, and this has not been run.
