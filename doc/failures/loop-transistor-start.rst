Transistor loop run not started in lock
=======================================

The first ten-cycle run of the whole transistor deck at tt (benches/loop.sp from the merged initial conditions, 8 ps longest step, pump enabled at 16 ns, reference placed from the fb edges of a first run) held exactly 16 ring cycles in each of its ten fb periods, and the pump took 90.7 fC off the filter over the ten cycles. The run did not start in lock, so the check of the correction's sign failed.

Two causes were found. The ring in the whole deck ran at 2.514 GHz at the lock point of the ring testbench (vctrl 1.455 V, fb period 6.363 ns with the pump off), 0.57 % fast, because the ring testbench uses a bias stand-in with an ideal 1.4 V vmid and estimated tap loads. fb then gained 20 to 34 ps a cycle on the reference. In addition, enabling the pump injected charge onto vctrl, which moved the first fb edge about 80 ps earlier than in the first run with the pump off.

The lock point now comes from the whole deck. Two probe runs of 28 ns, with the pump off, start from the merged state at the ring testbench's lock point plus and minus 0.1 V, and their fb periods give the deck's frequency at both. The lock point is where the ratio of these frequencies to the ring testbench's fitted tuning curve, taken as linear in vctrl, gives 2.5 GHz. The pump is enabled from the start in the ten-cycle runs, from a starting state solved with cp_en high, so no enable step reaches vctrl. The reference's edges are placed against fb at the pfd, after the reference buffer's delay measured in the probes. The first edge follows the first fb edge, which comes from the divider's starting state, and the ten judged cycles start at the first steady fb edge. One run places fb 30 ps ahead of the reference and one 30 ps behind it.

Two scratch attempts at tt (build/loop/dev, outside signoff) showed what the lock point must hold. The probes at 1.3427 V and 1.4427 V ran at 2.52258 GHz and 2.54369 GHz, so the whole deck ran 1.3 % faster than the ring testbench, whose lock point was 1.3927 V. A straight line through the two probes put the lock point at 1.2358 V, outside them, and fb then drifted 7 to 12 ps a cycle ahead in the ten-cycle runs (first ref-to-fb -36.8 ps and +21.9 ps against -30 ps and +30 ps intended). The net pump charge was -33.2 fC with fb ahead, the sign that corrects it, and -11.2 fC with fb behind, the wrong sign, because the drift outweighed the offset. The tuning curve bends (kt2 = 0.053 /V^2 in band 24), and along the fitted curve the same probes give 1.218 V. The probes are now 0.1 V either side, so that a deck 1.3 % off the ring testbench still lies between them.

The testbench at tt (``signoff sim signoff/solidquad.toml loop --corner tt -j 1``, build/loop/loop1) put the lock point at 1.2182 V from probes at 1.2927 V (2.51299 GHz) and 1.4927 V (2.55516 GHz). Both ten-cycle runs started where they were placed (ref-to-fb -29.5 ps and +29.1 ps against -30 ps and +30 ps), held exactly 16 ring cycles in every reference cycle, and drew a net pump charge of the correcting sign: -16.6 fC with fb ahead and +6.6 fC with fb behind, against 15.2 fC from the offset alone. fb still gained about 4 to 9 ps a cycle in the last cycles of both runs, so the lock point lies a few MHz off, and a deck further from the ring testbench would need probes nearer its lock point.

The offset must also exceed the pump's static offset. In the settling run at tt the present pump balances with fb about 33 ps ahead of the reference, so a 30 ps offset with fb ahead leaves the pump near balance. The pump's static offset is to be brought within 10 ps, and the 30 ps offset is kept for that pump.

Disabled pump moving vctrl
--------------------------

With the pump's ibias on the ring's copy, the probes found vctrl moving with cp_en low. In the loop testbench at tt on the pump with widened cascodes (``signoff sim signoff/solidquad.toml loop --corner tt -j 1``, build/loop2/loop_tt3), the probes started at 1.4350 V and 1.6350 V ended at 1.3732 V and 1.5787 V after 28 ns, while the filter's zero node moved by under 2 mV. At ss_hot on the earlier pump (build/loop2/loop_ss_hot) they fell from 1.3146 V to 0.997 V and from 1.5146 V to 1.213 V. The settling run shows the same before its pump is enabled. Every pfd pulse with cp_en low takes charge off vctrl within about 2 ns of the pulse (about 25 mV on the 0.66 pF ripple capacitor at tt, 90 mV at ss_hot, both in build/loop2/loop_tt3 and loop_ss_hot2), and vctrl then recovers toward the zero node through R. The disabled pump is therefore not a high impedance while the pfd runs, and the probes' former check (vctrl within 2 mV of its start) failed.

The cause lies in the cp's disabled state. The fix belongs there: with cp_en low no switch on the vctrl side may turn on, not even briefly on a pulse edge. Until then the probes take the deck's frequency at the mean vctrl over the counted fb periods and accept at most 100 mV of movement over those periods (the frequency error of taking the mean is of second order, kt2 times the variance). The ten-cycle runs start with the pump enabled and are not affected.

.. list-table:: Probes with the pump off, vctrl over the counted fb periods
   :header-rows: 1

   * - run
     - start (V)
     - vctrl range (V)
     - mean (V)
   * - tt, build/loop2/loop_tt4
     - 1.4350
     - 1.3625 to 1.4022
     - 1.3763
   * - tt, build/loop2/loop_tt4
     - 1.6350
     - 1.5688 to 1.6266
     - 1.5898
   * - ss_hot, build/loop2/loop_ss_hot3
     - 1.3146
     - 1.0600 to 1.2286
     - 1.1317
   * - ss_hot, build/loop2/loop_ss_hot3
     - 1.5146
     - 1.2650 to 1.4525
     - 1.3451

The 58 mV at tt exceeded a first bound of 50 mV. The ss_hot probes move by 169 and 188 mV, so the loop testbench cannot find the whole deck's lock point at ss_hot until the disabled pump holds vctrl.

At ff_cold (``signoff sim signoff/solidquad.toml loop --corner ff_cold -j 1``, build/loop2/loop_ff_cold) the probes held vctrl within 6 mV and put the deck's lock point at 1.5644 V (2.46211 GHz at 1.3610 V, 2.50179 GHz at 1.5738 V, ring testbench 1.4696 V). The divider's first fb edge at 6.288 ns was already a steady one, so the reference source got two edges at the same time and the ten-cycle runs were not started. The reference source now gets no separate first edge when the first fb edge lies within half a cycle of the first steady one. The ten-cycle runs at ff_cold have not been run since.

At tt on the repaired ring and pump (``signoff sim signoff/solidquad.toml loop --corner tt -j 1``, build/loop2/loop_tt5) the probes ran at 2.46055 GHz at a mean 1.3763 V and 2.48847 GHz at 1.5898 V, so the lock point of 1.6789 V lay beyond both. Both ten-cycle runs held 16 ring cycles in every reference cycle, but neither started where it was placed (first ref-to-fb -18.1 ps and +40.9 ps against -30 ps and +30 ps), so correction_ok and locked are 0 at tt. The fb phase of a probe, taken at a vctrl that moves, no longer predicts the run with the pump enabled. A fix is to hold vctrl in the probes (the disabled pump's fix) and to put the probes either side of the deck's own lock point.

In ``make test`` on a clean clone (2026-12-20) the ten-cycle runs at ff_cold ran for the first time. With fb placed 30 ps ahead the first ref-to-fb was -6.8 ps, and with fb placed 30 ps behind it was +53.1 ps. Both then slipped by about 300 ps over the ten cycles, and the first run held 15 ring cycles in its first reference cycle, so count_ok and correction_ok are 0 at ff_cold. The probes held vctrl within 6 mV there, and the lock point that they give (1.5644 V) lies between them (2.46211 GHz at 1.3610 V and 2.50179 GHz at 1.5738 V), so the slip does not come from a drifting probe. Its cause is not found yet. A slip of about 30 ps a cycle is 0.2% of frequency, so the pump's enabling step on vctrl, which the probes do not see, is the first suspect.


Probes started away from their own operating point
---------------------------------------------------

With the disabled pump fixed (doc/failures/pump-disable-leak.rst), the probes at tt still moved vctrl by 10.7 mV (``signoff sim signoff/solidquad.toml loop --corner tt -j 1``, scratch run build/loop_tt1, schematic).
The probe at 1.635 V rose by 28 mV within the first nanosecond and then relaxed toward the filter's zero node through R, while the one at 1.435 V fell by 6 mV.
Both probes had started from one merged state, solved at the ring testbench's lock point (1.535 V), with only the filter's nodes moved to the probe's vctrl.
The steering pair's source and the ring's other nodes then moved to their new operating point within the first nanosecond and coupled charge into vctrl through the pair's gate capacitance, so each probe ran at a vctrl other than its start.

Each probe and the ten-cycle runs now start from a state solved at their own vctrl (four group decks, about 14 s).
The probes then held vctrl within 1.5 mV (scratch run build/loop_tt2).

The whole deck ran slower than the ring testbench at every corner, and its lock point lay 0.15 V above the ring testbench's at tt (1.686 V against 1.535 V), 0.22 V at ss_hot and 0.09 V at ff_cold, so a lock point taken beyond both probes was an extrapolation.
The probes are now placed 0.15 V either side of a point 0.1 V above the ring testbench's lock point, and when the deck's lock point still lies outside them, a third probe runs at it and the two probes that bracket it give the answer.
In build/loop_tt2 the third probe ran at 1.689 V (2.50039 GHz), and both ten-cycle runs started within 1.5 ps of where they were placed (-30.7 and +28.5 ps), held 16 ring cycles in every reference cycle and drew a net charge of the correcting sign (-9.25 and +17.46 fC), so locked was 1 at tt.
With the probes shortened to 16 ns and centred above the ring testbench's lock point (scratch run build/loop_tt3, 26.8 minutes of wall time beside a second loop run), the lock point of 1.6826 V lay between the probes, the ten-cycle runs started at -30.3 and +28.9 ps with the same counts and signs (-5.94 and +20.58 fC), and the settling run held fb 6.9 to 11.1 ps ahead (model_error_pct 7.63, spur -71.97 dBc).
The settling run then took 20.7 of those minutes, so its longest time step went from 20 to 40 ps.
The same bench with 40 ps steps, run beside it on a copy of the project (scratch run loop_tt3b), took 23.2 minutes and gave the same transistor runs, fb 7.1 to 10.8 ps ahead, model_error_pct 7.90 and spur -71.72 dBc.
The ring testbench's stand-in loads (ring_bench_loads in signoff/pending) are the likely cause of the difference between the two lock points.

Ten-cycle runs at ff_cold starting inside a down pulse
------------------------------------------------------

At ff_cold the ten-cycle runs slipped by about 300 ps over ten cycles and held 15 ring cycles in one reference cycle (scratch run build/loop_ff2, schematic, the same as in ``make test``).
vctrl fell from the lock point of 1.5717 V to 1.3465 V within the first 8 ns and then recovered toward the filter's zero node, so the ring ran up to 1.6% slow at the start.
The starting state had fb high, the level at which the dividers group solved it, while the pump group had been solved with fb tied low.
The pfd's fb flip-flop therefore saw a rising edge at the start of the run and held dn high until the first reference edge at 6.3 ns, about 250 fC of down charge.
At tt the dividers group solves fb low, so the runs there started clean.

A first fix solved the pump group with fb held at the dividers' level and both pfd flip-flops set clear by .nodeset.
With fb high the flip-flop is bistable in an operating point, and at ff_cold and 1.7196 V the solution still had qd set (scratch run build/trio_ff_cold), so that fix was dropped.
The pump group is again solved with fb low, where both flip-flops come out clear, and a ten-cycle run whose dividers start fb high gets a reference edge 80 ps after its start.
That edge ends the down pulse within about 0.2 ns, a few femtocoulombs against the 250 fC before.
