Operating point lost with a strong start kick
=============================================

With the kick device of stage 0 at 12 um (about 1 mA), the operating point of the scratch ring deck at tt did not converge while ring_en was low.
The loop of four stages corrects any offset at DC, so the kick fights the whole ring, and the forced state is hard for Newton to reach from zero.
The kick and its seven dummies are 6 um (0.36 mA), and the testbenches solve the operating point with ring_en high and pull it low for 0.2 ns at the start of the transient, after which the ring restarts from stage 0.
