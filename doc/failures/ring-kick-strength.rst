Operating point lost with a strong start kick
=============================================

With the kick device of stage 0 at 12 um (about 1 mA), the operating point of the scratch ring deck at tt did not converge while ring_en was low.
The loop of four stages corrects any offset at DC, so the kick fights the whole ring, and the forced state is hard for Newton to reach from zero.
The kick and its seven dummies are 6 um (0.36 mA), and the testbenches solve the operating point with ring_en high and pull it low for 0.2 ns at the start of the transient, after which the ring restarts from stage 0.

Ring does not stop with ring_en low
-----------------------------------

With the ring of the second cut, ring_en held low for 10 ns left the ring running at a small amplitude (45 mV peak-to-peak on s0p and s1p at tt, band 16).
The kick pulls s0n down, but the ring's own DC feedback steers stage 0's tail current to s0p, so both outputs of stage 0 sit about 0.47 V below vcc and the stage is not unbalanced.
A band-step transient with ring_en low therefore still needs picosecond steps (0.4 us took 9 CPU-minutes at tt and had not settled), so the testbench takes the band-step time constant on the ring's DAC, tails, replica, taps and stages with every stage input held at the balanced level (benches/ring_step.sp). The kick itself is unchanged and needs a stronger unbalance (for example a second device that lifts s0p) before the ring can be called still.
