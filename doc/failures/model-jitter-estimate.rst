Jitter estimate of the model bench
==================================

The model testbench (``python3 benches/loop.py model``) estimates the integrated jitter at tt only, because the specification judges jitter at the typical corner alone. Every figure is an estimate: an ngspice transient is noiseless, so the ring's phase noise is built from its impulse sensitivity function and from .noise of its nodes at points of the cycle (Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators, IEEE JSSC 1998), and each other block enters through its .noise spectrum. The decks are benches/noise_*.sp, run from benches/noise_runs.py, and the arithmetic is in solidquad/noise.py.

Each source is shaped by the closed loop of the phase-domain model (solidquad/loop_model.py) with the corner's measured Icp, Kvco at the lock point, R, C1, C2 and N. Sources at the oscillator are high-passed by 1 - H, and sources referred to the reference are low-passed by N H. The output phase spectrum is integrated from 10 kHz to 40 MHz and divided by 2 pi times the ring frequency.

Sources
-------

.. list-table::
   :header-rows: 1

   * - source (figure)
     - how it is found
   * - ring (jitter_ring_ps)
     - 20 kicks of 0.18 fC (30 uA for 6 ps into s0p), one every four ring cycles and each 1/20 of a cycle later than the one before, in one transient of the ring with the ring bench's bias operating point and loads (benches/noise_ring.sp). A run without kicks gives the reference edges, and the mean shift of every s0 zero crossing over the two cycles before the next kick gives Gamma / qmax at each kick's phase. The node noise comes from benches/noise_ring_op.sp, where all eight stage outputs, vbn and vload are held by voltage sources at eight points of one cycle of the still run and the current noise into s0p is read through a CCVS on its source. The white floor is the lowest density from 100 MHz up, and the rest is flicker. White noise enters through mean(g^2 Sw) and flicker through mean(g sqrt(Sf))^2, with g = Gamma / qmax at the kick phases and the bias points interpolated between them, times the eight nodes, taken as alike and uncorrelated.
   * - replica (jitter_replica_ps)
     - The replica's own noise at vload, with the stage outputs held at the balanced level and vbn held, as frequency noise through the ring's frequency change a volt of vload (the lock band with vload held at its level and 5 mV above). It moves every load at once, so it is taken here and not node by node.
   * - bias (jitter_bias_ps)
     - The band dac's own noise at vbn with the ring's gates as its load (stage outputs held at the balanced level), and the current noise of iref_ring from the bias block into a copy of the ring's reference diode (benches/noise_bias.sp), both as relative noise of the tail current. That noise enters as frequency noise through the ring's frequency change for a relative change of band current, taken from the lock band and the next with the load bias free and with it held, and weighted by how far the replica moves vload with vbn at each offset (an ac run). vmid enters through Kvco, because the steering pair compares vctrl with it. vswing enters with frequency taken as inverse to the load swing, which is an assumption and not a measurement.
   * - filter (jitter_filter_ps)
     - .noise of loop_filter at vctrl with the preset off and vctrl open (benches/noise_filter.sp), as frequency noise through Kvco.
   * - pump (jitter_pump_ps)
     - .noise of the current into vctrl held at the lock point with up and down both on (benches/noise_pump.sp), on the ring's own copy of the band current, scaled by the share of each reference cycle that the sources are on. That share is the mean up and down width of the in-phase cycles of the model bench's own pump ladder run. It is referred to the reference through 2 pi / Icp.
   * - pfd, divider, reference (jitter_pfd_ps, jitter_divider_ps, jitter_reference_ps)
     - A stated floor of -150 dBc/Hz each, referred to the reference. No noise run of these blocks exists yet. The reference itself is taken as noiseless, which the datasheet states.

The figure of merit fom_db is 10 log10((jitter / 1 s)^2 (power / 1 mW)). The model bench measures no power of its own, so it takes the loop bench's 27.9 mW at tt (ten-cycle run of the whole transistor deck), and the printed source line says so.

Results at tt
-------------

Run: ``signoff sim signoff/solidquad.toml model --corner tt -j 2 --out build/jitter/m2``, schematic with estimated wire loads, model of block runs. Lock band 20 at vctrl 1.535 V, Icp 60.8 uA, Kvco 153.6 MHz/V, bandwidth 4.47 MHz.

.. list-table::
   :header-rows: 1

   * - figure
     - estimate
   * - jitter_ps
     - 24.22 ps (specification 5 ps, stretch 3.5 ps), missed
   * - jitter_replica_ps
     - 19.77 ps
   * - jitter_bias_ps
     - 12.78 ps
   * - jitter_ring_ps
     - 5.67 ps
   * - jitter_pump_ps
     - 0.31 ps
   * - jitter_filter_ps
     - 0.16 ps
   * - jitter_pfd_ps, jitter_divider_ps, jitter_reference_ps
     - 0.10 ps each (stated floor)
   * - fom_db
     - -197.9 dB

The same run logs the pieces behind them. Gamma rms is 0.260 and Gamma dc 0.045 with qmax = 14.0 fC (122.8 fF of s0p from an ac run at the held points, times the 114 mV amplitude of s0p). The white current noise into s0p is 6.8 to 11.6 pA/rtHz over the cycle. The ring's frequency changes 0.900 times a relative change of band current with the load bias free and -0.107 times with it held, and the replica follows vbn within 1.5% up to 11 MHz (12% short of it at 37 MHz), so the free value holds over most of the band. The frequency changes -6.94 GHz a volt of vload. A tail unit's current changes 10.6 times its value a volt of vbn. The pump sources are on for 482 ps a cycle. The bias share splits into 11.27 ps from the band dac at vbn, 5.76 ps from iref_ring, 1.65 ps from vswing and 0.72 ps from vmid. The cause of the miss is in doc/failures/model-jitter-limit.rst.

.. image:: ../phase_noise.png

doc/phase_noise.png is L(f) of each source at the output after the loop. It now comes from the tt model bench of the clean-clone CI run of 2026-12-21, on the ring with the filtered load bias (13.5 ps in all), not from the run in the table above. It is written by solidquad.plots.phase_noise into the run folder (noise/phase_noise.png) and copied to doc/.

Extra CPU time
--------------

The jitter part runs the two ring transients side by side, five short ring runs for the current and load sensitivities, and six small .noise decks, two ngspice processes at a time with one thread each. The whole model bench at tt took 7.8 CPU-minutes and 6.7 minutes of wall time in the run above, against 4.0 CPU-minutes without the jitter part (build/jitter/m0) and the 8 CPU-minutes a run of the architecture's table. No run uses random noise, so no seed is involved.

Checks of the method
--------------------

The kicks were checked for step size and for linearity on scratch runs with the same ring deck (band 20, vctrl 1.535 V):

.. list-table::
   :header-rows: 1

   * - run
     - kicks
     - largest step
     - rms of Gamma / qmax (1/C)
     - dc of Gamma / qmax (1/C)
   * - build/jitter/d1
     - 32 of 0.6 fC, six cycles apart
     - 2 ps
     - 1.862e13
     - 2.12e12
   * - build/jitter/d5
     - 20 of 0.18 fC, four cycles apart
     - 2 ps
     - 1.849e13
     - 3.07e12
   * - build/jitter/d3
     - 20 of 0.18 fC, four cycles apart
     - 3 ps
     - 1.854e13
     - 3.21e12

The rms agrees within 1%. The dc part, which carries the nodes' flicker noise, moves by 4% with the step and by a third with the kick size, and the smaller kick is kept because it stays linear. With the larger kick's dc the nodes' flicker share (3.51 ps of the ring's 5.67 ps) would fall to about 2.3 ps. The zero crossings settle within two cycles of a kick.

Limits of the estimate
----------------------

The eight ring nodes are taken as alike and their noise as uncorrelated, although the tail and load noise of a stage is partly common to its two outputs. The load bias is the one noise common to every node that is taken as frequency noise instead. The flicker share of the ring rests on Gamma dc of one node. The bias block and the ring do not reach an operating point together (see the ring bench), so the reference current's noise and the band dac's are found in two decks and added as uncorrelated. The pfd, divider and reference buffer figures are stated floors and not simulations.
