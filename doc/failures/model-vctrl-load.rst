The ring's and the pump's load on vctrl
=======================================

The model testbench fitted R, C1 and C2 from loop_filter alone (``benches/pump_filter.sp``), which put 0.31 pF on vctrl, and the settling run's phase-domain ring carried 30 fF there.
The ring's four ring_tail steering devices (240/0.45 um, thick oxide) and the pump's output hang on the same node, and neither the bandwidth and peaking rows nor the model agreement saw them.

What was seen
-------------

An .ac run of vctrl at the lock point, with the ring running in the lock band on the bias cell's operating point (``benches/vctrl_load.sp``, started from the ring group's operating point of the ring testbench) and the enabled pump with the pfd idle on its own copy of the band current (``benches/vctrl_load_pump.sp``), gives the following (schematic, scratch runs build/s19/load_C, and the window ends in build/s19/sweep_C).
The load reads the same at 1, 3 and 10 MHz within 0.2 fF.

=========  =================  ===============  =================================
Corner     ring at lock (fF)  pump (fF)        ring and pump over the window (fF)
=========  =================  ===============  =================================
tt         583.0              71.3             634.6 to 694.8
ss_hot     573.8              74.5             632.6 to 678.6
ff_cold    589.3              68.5             641.4 to 795.0
=========  =================  ===============  =================================

The ring's part is largest at the low end of vctrl: 722 fF at ff_cold's 1.0 V end.

With this load counted, the former filter (48 k, 15 pF and 0.24 pF, 0.96 pF on vctrl in all) gave 1.75 dB of peaking at tt's high window end and 49 degrees of phase margin, and the jitter estimate rose from 4.02 to 4.94 ps, the ring's own nodes from 3.72 to 4.64 ps (model testbench at tt, build/s19/model_before_tt, with the lock point's load at all three points).

Cause
-----

The third pole, R against everything on vctrl, moved from about 11 MHz to about 3.7 MHz, inside the crossover region (fc 2.6 to 2.7 MHz). The lost phase margin lifts the ring's noise near the loop bandwidth, so peaking and jitter rose together.

Fix
---

The model testbench now measures the ring's and the pump's load at the lock point and at both ends of the band-search window, adds it to the fitted C2 at each point, and prints it (row vctrl_load).
The settling run's phase-domain ring carries the ring's measured capacitance (cvctrl of ``models/ring_divider_phase.sp``), the ten-cycle runs count the filter's charge with it, and the filter's noise voltage is divided onto the loaded vctrl.
The pump's ladder decks, in the model testbench and the pump testbench, carry the ring's load measured at their own vctrl beside the filter, as the loop has it.

loop_filter has no ripple capacitor of its own: C2 is the ring's steering gates, the pump's output, the switch and the wire, 0.7 to 0.8 pF.
R is 44 k of rppd and C1 20 pF of cap_cmim, so the third pole sits near 5.3 MHz.

Attempts
--------

1. R = 42 k and C1 = 30 pF, without XC2. Peaking was 0.43 dB at tt, but the jitter estimate was 5.10 ps (model testbench at tt, build/s19/model_a_tt).

   - The replica went from 1.22 to 1.93 ps and the bias from 1.11 to 1.25 ps, because the larger C1 halves the loop gain below the zero, where their slow noise lies.
   - The pump testbench at ss_hot stopped on its settling check, with 0.36 mV left across R (build/s19/pump_a_ss_hot). The fitted filter had 0.073 pF at vctrl, and the pump's own 0.07 pF beside it doubled the decay of the enable step, against the 1.5 times that the check allows.

2. The pump's ladder decks carry the ring's load, and R = 48 k, C1 = 18 pF. The jitter was 4.53 ps at tt.

   - With vctrl loaded as in the loop, Icp rose to 71.8 uA at tt (from 66.4 uA) and to 98.0 uA at ss_hot (from 91.5 uA).
   - Peaking was 0.99, 1.39 and 0.90 dB at tt, ss_hot and ff_cold (build/s19/model_b_C). That left ss_hot 0.11 dB from its limit.

3. R = 44 k and C1 = 20 pF, chosen from the phase-domain model with the measured Icp, Kvco and load at every corner and window point.

   - Each noise source was fitted as a sum of 1/f^2 to 1/f^5 terms to the four estimates above. The fit predicted a peaking of at most 0.97 dB and 4.65 ps.
   - The testbench gave peaking of 0.70, 0.97 and 0.80 dB and bandwidths of 4.30 to 4.77, 4.64 to 4.80 and 3.58 to 4.82 MHz at tt, ss_hot and ff_cold, and a jitter of 4.64 ps at tt (build/s19/model_c_C).

The pump's static offset with the ring's load
---------------------------------------------

On the loaded vctrl, the pump's in-phase charge at the 1.8 V end is more negative than on the filter alone.

- At tt the charge is -0.65 fC against -0.43 fC, and at ss_hot it is -0.84 fC against -0.27 fC (pump testbench, build/s19/pump_b_C, with R = 48 k and C1 = 18 pF).
- The static offset row reads 9.52 and 9.75 ps at tt and ss_hot, against 6.69 and 7.28 ps before.

The ladder deck of ss_hot's 1.8 V end was also run with the former filter (48 k, 15 pF and 0.24 pF) and the ring's 0.555 pF beside it. Its in-phase charge was -1.05 fC, which is 12 ps on the former design (build/s19/exp_pump/A).

So the offset follows the capacitance on vctrl, and the pump testbench's former figures were read without the ring. Without XC2, the loop puts less on vctrl than the former filter and the ring together.
With R = 44 k and C1 = 20 pF the static offset row reads 9.51, 9.87 and 5.20 ps at tt, ss_hot and ff_cold (pump testbench, build/s19/pump_c_C), within the 10 ps of the row but with 0.13 ps to spare at ss_hot.
The in-phase cycle inside the ladder reads 0.03 to 0.12 fC below the settled ones, where it read 0.12 to 0.21 fC below them on the filter alone.
