Level shifters too slow for the reset pulse
===========================================

1. In the first transient of pfd and cp at tt (fb 20 ps behind ref, vctrl held at 1.4 V) the cross-coupled level shifters, with 0.6 um hv pmos latches and cascodes gated from vdd, took 300 ps to pull their output low and never completed the opposite edge inside the 470 ps up pulse.
   The dump switches therefore never turned off, the current split between vctrl and dump, and the charge was 1.23 fC a cycle instead of 1.0 fC.
   The cascode gates were moved to a bias two hv thresholds above ground (lsgate, about 1.7 V), which quadruples the pull-down, and the dump switch gates were taken from the vctrl switch gates through one inverter, so that only the fast falling edge of each shifter sets the pulse.
2. The switches then switched fully, but a run of isolated up and down pulses at the pump input showed a charge whose slope against pulse width was 70 to 110 uA below about 450 ps at tt and 700 ps at ss_hot, and 51 uA above.
   The latched side of each shifter settles slowly because its cascode has to charge the low-voltage drain node to about 0.8 V, so the turn-off delay depends on how long the pulse was.
   Resizing the input devices, cascodes and latch pmos in five variants, and gating the cascodes from vdd, did not remove it.
   The reset delay of the pfd was lengthened instead (sg13g2_dlygate4sd1_1 in place of sg13g2_buf_1), which gives 473 ps of overlap at tt, 672 ps at ss_hot and 341 ps at ff_cold.
3. With that delay the offset sweep of ``python3 benches/pump.py --deadzone`` (feedback 20 and 40 ps either side of ref) shows no dead zone, and the charge a cycle is linear within 3 %.
   Its slope is 57.6 uA at tt, 43.2 uA at ss_hot and 72.5 uA at ff_cold, which is 13 to 16 % above the static pump current at each corner.
   The longer sg13g2_dlygate4sd3_1 (720 ps at tt) brought the tt slope down only to 54.5 uA and stretched the ss_hot overlap to 1.04 ns, so it was not kept.
   The loop model must take the slope rather than the static current as the phase detector gain (charge_slope in benches/pump.py).
4. The cross-coupled shifters were replaced by non-latching ones (see pump-static-offset.rst).
