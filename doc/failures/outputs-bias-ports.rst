Outputs bench out of step with the bias cell
============================================

When out_buffer gained shift_up and shift_dn, a reading of the outputs bench found its bias instance still carrying the pump output ipump, which the bias cell no longer has, so it held fifteen nets against the cell's fourteen ports. The bias instance now follows the cell's ports, both buffers tie shift_up and shift_dn low, and the bench supplies sg13g2_nor2_1 for the buffer's threshold select and latch when the netlist lacks it.
