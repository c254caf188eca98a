Band law of the phase-domain ring
=================================

The phase-domain block of the settling run (models/ring_divider_phase.sp) gives the ring frequency as funit (base + band) (1 + kt1 dv + kt2 dv^2), and solidquad.loop_model.ring_fit fits funit, kt1 and kt2 to the lock band's tuning curve from the ring testbench. Both had the first-cut DAC's base of 30 units written in. The repaired ring's band DAC (ring_dac in the ring cell) has a fixed leg of 36 units beside its binary legs, so I_unit (36 + band) sets the band current.

At the lock band the fit puts the base into funit, so the settling run's frequency did not change. funit itself, and the block's frequency at any other code, were off by (36 + band) / (30 + band), 20 % at band 0.

The loop testbench now reads the base from the ring cell, as the multiplier of ring_dac's fixed leg (XL6) over that of its least significant leg (XL0), and fails if either leg is missing or the ratio is not whole. ring_fit takes the base as an argument and returns it with the fit, and the block gets it as its parameter base. It reads 36 from the present ring.
