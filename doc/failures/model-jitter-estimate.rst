Jitter estimate of the model bench
==================================

The model testbench (``python3 benches/loop.py model``) estimates the integrated jitter at tt only, because the specification judges jitter at the typical corner alone. Every figure is an estimate: an ngspice transient is noiseless, so the ring's phase noise is built from its impulse sensitivity function and from .noise of its nodes at points of the cycle (Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators, IEEE JSSC 1998), and each other block enters through its .noise spectrum. The decks are benches/noise_*.sp, run from solidquad/noise_runs.py, and the arithmetic is in solidquad/noise.py.

Each source is shaped by the closed loop of the phase-domain model (solidquad/loop_model.py) with the corner's measured Icp, Kvco at the lock point, R, C1, C2 and N. Sources at the oscillator are high-passed by 1 - H, and sources referred to the reference are low-passed by N H. The output phase spectrum is integrated from 10 kHz to 40 MHz and divided by 2 pi times the ring frequency.

Sources
-------

.. list-table::
   :header-rows: 1

   * - source (figure)
     - how it is found
   * - ring (jitter_ring_ps)
     - Stage 0 is kicked 20 times, one kick every four ring cycles and each 1/20 of a cycle later than the one before, in two transients of the ring with the ring bench's bias operating point and loads (benches/noise_ring.sp): once with differential charge (0.18 fC, 30 uA for 6 ps, into s0p and out of s0n) and once with common-mode charge (the same into both). A run without kicks gives the reference edges, and the mean shift of every zero crossing of s0p - s0n over the two cycles before the next kick gives Gamma / qmax of each kind at each kick's phase. The noise comes from benches/noise_ring_op.sp, where all eight stage outputs, vbn and vload are held by voltage sources at eight points of one cycle of the still run. Three .noise analyses at each point read the current into s0p, half the difference of the currents into s0p and s0n, and their mean, through CCVSs on the hold sources. The side's density is the sum of the other two and their cross density, which gives the cross density and the correlation of the two sides. The white floors of all three are taken at the frequency from 100 MHz up where the differential and common densities sum lowest, and the rest is flicker. White noise enters through mean(gd^2 Sd + gc^2 Sc + 2 gd gc Sdc) over the cycle. Flicker is taken side by side, each side's flicker as one slow source shaped over the cycle, through ap^2 + an^2 + 2 rho ap an with ap = mean(gp sqrt(Fp)), gp = (gd + gc) / 2 for s0p and gn = (gc - gd) / 2 for s0n, and rho the mean correlation of the two sides' flicker over the cycle. The four stages are taken as alike and as uncorrelated with each other.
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

The figure of merit fom_db is 10 log10((jitter / 1 s)^2 (power / 1 mW)). Its power (fom_power_mw) is measured by the model bench itself on the whole transistor deck at the lock band and vctrl of the ring bench, started from merged operating points like the loop bench's probes, with the pump disabled and the lane loads on their own supply, over the last whole reference cycle of a 16 ns run.

Results at tt
-------------

Run: ``signoff sim signoff/solidquad.toml model --corner tt -j 1 --out build/modelwork/m_tt``, schematic with estimated wire loads, model of block runs. Lock band 22 at vctrl 1.442 V, Icp 53.5 uA, Kvco 126.4 MHz/V, filter 47.7 k, 15.06 pF and 0.309 pF, bandwidth 4.39 MHz.

.. list-table::
   :header-rows: 1

   * - figure
     - estimate
   * - jitter_ps
     - 10.19 ps (specification 5 ps, stretch 3.5 ps), missed
   * - jitter_replica_ps
     - 7.84 ps
   * - jitter_ring_ps
     - 5.55 ps
   * - jitter_bias_ps
     - 3.39 ps
   * - jitter_pump_ps
     - 0.35 ps
   * - jitter_filter_ps
     - 0.16 ps
   * - jitter_pfd_ps, jitter_divider_ps, jitter_reference_ps
     - 0.10 ps each (stated floor)
   * - fom_power_mw
     - 30.17 mW
   * - fom_db
     - -205.0 dB

The same run logs the pieces behind them. With qmax = 14.26 fC (124.7 fF of s0p from an ac run at the held points, times the 114 mV amplitude of s0p), Gamma for differential charge has an rms of 0.493 and a dc of -0.004, and Gamma for common-mode charge an rms of 0.137 and a dc of 0.091. The white differential current noise of stage 0 is 6.24 to 9.75 pA/rtHz over the cycle and the common-mode one 6.21 to 6.29 pA/rtHz. The two sides are correlated by -0.41 at the two bias points nearest the crossings and by -0.02 to 0 elsewhere. The ring's share splits into 4.48 ps white and 3.28 ps flicker. The same spectra and sensitivities taken as eight uncorrelated nodes, each with the sensitivity of a charge into one side, give 5.12 ps (4.02 ps white), so the correlation of the sides adds about 11% to the white part. The common-mode charge carries most of Gamma dc, so it sets the flicker part. The ring's frequency changes 0.896 times a relative change of band current with the load bias free and -0.108 times with it held, and -6.91 GHz a volt of vload. A tail unit's current changes 10.49 times its value a volt of vbn. The pump sources are on for 477 ps a cycle. The bias share splits into 2.56 ps from the band dac at vbn, 1.82 ps from iref_ring, 1.14 ps from vswing and 0.55 ps from vmid. The cause of the miss is in doc/failures/model-jitter-limit.rst.

.. image:: ../phase_noise.png

doc/phase_noise.png is L(f) of each source at the output after the loop, an estimate on the schematic from the run above. It is written by benches/loop.py through solidquad.plots.phase_noise into the run folder (noise/phase_noise.png) and copied to doc/. The plot's title in that run was set on one line and is cut at both ends, and later runs wrap it.

Extra CPU time
--------------

The jitter part runs the three ring transients side by side, five short ring runs for the current and load sensitivities, six small .noise decks and a 16 ns run of the whole transistor deck for the power, three ngspice processes at a time with one thread each. The whole model bench at tt took about 15 minutes of wall time in the run above, against 8 CPU-minutes a run in the architecture's table. No run uses random noise, so no seed is involved.

Checks of the method
--------------------

The kicks were checked for step size and for linearity on scratch runs of an earlier ring with kicks into s0p alone (band 20, vctrl 1.535 V). These checks were not repeated for the differential and common-mode kicks.

The earlier checks:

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

The rms agrees within 1%. The dc part, which carries the nodes' flicker noise, moves by 4% with the step and by a third with the kick size, and the smaller kick is kept because it stays linear. With the larger kick's dc the nodes' flicker share of that ring (3.51 ps of its 5.67 ps) would have fallen to about 2.3 ps. The zero crossings settle within two cycles of a kick.

Limits of the estimate
----------------------

The four stages are taken as alike and as uncorrelated with each other, and the impulse sensitivity of stage 0 stands for all four. The flicker of the two sides is taken as one slow source each, correlated by the mean of their measured correlation over the cycle. The load bias is the one noise common to every stage, and it is taken as frequency noise instead. The bias block and the ring do not reach an operating point together (see the ring bench), so the reference current's noise and the band dac's are found in two decks and added as uncorrelated. The pfd, divider and reference buffer figures are stated floors and not simulations. The figure of merit's power is taken with the pump disabled.
