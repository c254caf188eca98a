Design review
=============

The plan was reviewed before design work by readers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand with the kit's model cards and reported only faults they could show. A second reading of the plan added the cases D1 to D5, which were found by reading alone, with no simulation. The table keeps each failing case, its severity, the fix and the test or run that covers it. Where the covering part is not built yet, the row names that part, and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With R = 37 k, C1 = 12.5 pF and C2 = 0.6 pF, peaking reached 1.75 dB at ff_cold (rppd x0.89, cap_cmim x0.9) with Icp Kvco 35% low, and Kvco was taken at vmid alone.
     - blocks peaking
     - R = 34 k, C1 = 28 pF, C2 = 0.7 pF. Kvco is measured at the lock point and at the two ends of the window that band search can leave, and the model prints the worst bandwidth and peaking.
     - model bench rows bandwidth and peaking at every corner, tests/test_loop_model.py; the planted filter-resistor fault is not built yet
   * - R2
     - The mode check counted through the differential divider, which stops or self-oscillates in common mode, so the planted common-mode ring ended as a calibration fault with no retry.
     - blocks selftest
     - A mode divider counts ph3p single-ended against the replica's mid-level beside fb. Every start-up step sits in one retry loop of at most three retries.
     - divider bench figures count, cm_count_main and cm_count_mode; logic bench cases common_mode_recovers and common_mode_stays; the selftest bench is not built yet
   * - R3
     - A 64-cycle window (0.78% a count) let band search end one band off with vctrl railed, declared lock 0.26% low and never fired loss of lock.
     - blocks lock from power-up
     - 512-cycle search windows, a last comparison of two bands, lock as exactly 2048 within one count, loss of lock stepping the band at most twice, and a calibration fault at code 0 or 63.
     - ring bench row band_overlap; logic bench cases between_bands_lower, between_bands_upper, band_low_end, band_high_end, calibration_too_fast, calibration_too_slow, loss_of_lock_band_step and loss_of_lock_search
   * - R4
     - Exchanging I and Q at an XOR does not change its output, so the swap cancelled port skew but not the comparator offset (2.2 to 2.7 degrees worst of six).
     - risks quadrature
     - The swap exchanges the ports and inverts one input, and the logic inverts qd_out, so skew and offset both change sign and the mean of the two codes cancels them.
     - quad_detector has its swap and pll_ctrl inverts qd_out; the detector testbench alone (bench quadrature_detector of benches/long.toml, scratch run build/quad2/det4, schematic) puts its threshold at -0.74 and +0.77 degree in the two swap states at tt, whose mean is +0.01 degree; the quadrature bench (benches/quadrature.py, make quadrature) is built but has not run, since a sample takes about 75 to 100 CPU-minutes
   * - R5
     - The XOR nulls pulse centres, so a duty difference of 1.5% each between I and Q moves the rising edges by up to 5.4 degrees.
     - risks quadrature
     - I and Q duty difference budgeted at 0.4%, trim after the duty correctors settle, and quadrature measured on rising edges.
     - duty bench (the spread of one buffer's duty over six mismatch samples); quadrature bench, built, not run
   * - R6
     - An npn steering pair had no headroom at -40 C, and an LV NMOS pair saw 1.5 V drain to source at ff_cold.
     - blocks range at cold
     - NMOS steering pair with vmid = 1.4 V, vctrl 1.0 to 1.8 V, thick oxide or a cascode where an LV pair would exceed 1.32 V.
     - ring bench figure lv_max_v at every corner
   * - R7
     - At ss_hot the tail current falls to x0.76, so a 32 + band DAC topped out at 2.61 GHz.
     - blocks range_high
     - vswing from the same Vbe as the currents. The planned DAC of I_unit (48 + band) still fell short on the schematic, because frequency spreads 1.93 to 1 between ss_hot and ff_cold at a fixed code, so the DAC became I_unit (30 + band) (doc/failures/ring-corner-range-2.rst). With the repaired ring's stages switching fully the base is 36 units, I_unit (36 + band), for steps of about 2.6% (doc/failures/ring-band-step-size.rst).
     - ring bench rows range_low, range_high and band_overlap at every corner
   * - R8
     - Bias noise is frequency noise, up to 10 ps with mirror noise.
     - risks jitter
     - DAC reference, vswing and replica bias filtered below 40 kHz, each noise source printed.
     - bias filter corners from benches/bias.py; the jitter estimate is not built yet
   * - R9
     - The loop run needs 2 to 4 ps steps over about 600 devices, so 2 us took 31 to 42 CPU-minutes a corner.
     - risks lock rows and CI time
     - A 1.5 us run, measured at typical first, with the two-run form at every corner above 30 minutes.
     - loop bench CPU time in the README
   * - R10
     - A 0.8 ns step swung vctrl by 166 mV and the first pump pulse put a fast 67 mV step on C2, so instantaneous vctrl disagreed with a continuous-time model by 35%.
     - risks model agreement and lock
     - The model is compared per reference cycle on the ref-to-fb edge time after a 0.4 ns step toward vmid from the band nearest vmid, and lock is judged on the last 64 reference cycles.
     - loop bench rows model_agreement, lock_typical and lock
   * - R11
     - The lane loads alone take 1.37 mW, more than the 1.2 mW first budgeted for both buffers.
     - minor
     - vdd budget 3.3 mW, total about 22 mW, mode divider off after the monitor.
     - loop bench rows power and power_stretch
   * - D1
     - Band search counts right after a band change while the replica bias, filtered below 40 kHz, still settles (a time constant of at least 4 us), so at a slow corner about half of a large step is missing from the count and the search ends two bands off.
     - blocks lock from power-up
     - pll_ctrl waits five of the band-step time constants that the ring bench measures (11 to 19 ns, so eight clk cycles) after every band change or ring restart before it counts, and the logic bench's oscillator model settles the same way.
     - logic bench cases normal_start_tt, normal_start_ss_hot and normal_start_ff_cold, whose ring model lags by the ring bench's band-step time constant (pll_ctrl waits eight clk cycles, five of the slowest measured constant)
   * - D2
     - With a ring in common mode the main divider may stop, so the fb count's stop never crosses back and the sequencer waits for ever, with no retry and no fault.
     - blocks selftest
     - Every count has a time-out in the clk domain, a missing acknowledge fails the step, and counters are cleared before each window. The logic bench gets cases with fb and mode stopped, which must end in fault.
     - logic bench cases fb_stopped, mode_stopped, still_ring and fb_stops_after_lock, each ending in fault
   * - D3
     - With detector skew and comparator offset of three trim steps, the two searches end at codes 13 and 19. A nudge of one step about the mean (16) changes no decision in either swap state, so a good chip fails the monitor.
     - blocks selftest
     - Both searched codes are stored, and the monitor nudges about each swap state's own code before restoring the mean. The logic bench's detector model carries an offset of several steps.
     - logic bench case detector_offset (four trim steps of offset)
   * - D4
     - The monitor nudges the duty comparators by one trim step, but the trim is a delay trim that leaves duty unchanged, and the I buffer's trim is tied, so a good chip fails or a stuck comparator passes.
     - blocks selftest
     - out_buffer gets a control from pll_ctrl that shifts its duty comparator's threshold to either side of 50% by the allowed error, and the monitor requires opposite decisions at the two settings.
     - duty bench (out_buffer's shift_up and shift_dn, six mismatch samples a corner, the monitor's pair of decisions: opposite in 6, 5 and 6 of 6 samples at tt, ss_hot and ff_cold, so still open); logic bench case duty_error
   * - D5
     - The band is fixed at start-up. A chip locked at -40 C and warmed to 125 C keeps about 22 MHz of fine range for 165 degrees of drift, so lock can be lost under live traffic.
     - risks lock over temperature
     - The band chosen at either temperature end must still reach 2.5 GHz within vctrl 1.0 to 1.8 V at the other end. The case holds for the first-cut ring: frequency falls about 16% from -40 to 125 C at a fixed code against a fine range of 3.4 to 5.7%, so the margin is -290 to -460 MHz (doc/failures/ring-temperature-drift.rst).
     - ring bench figure drift_margin_mhz (project row drift), met at the three corners with a larger rhigh share in the swing resistor (doc/failures/ring-temperature-drift.rst, attempt 4); missed at two crossing corners (doc/crossings.rst)

Review of the first loop
------------------------

The first-cut transistor blocks were then reviewed by reading the netlists and benches, by hand calculation, and by single-block simulations at tt, ss_hot and ff_cold of copies of the ring's tail, of the ring with its divider loads, and of the cell testbench. The plan was revised for each case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The thick-oxide steering pair (0.9/2 um) carried 26 uA at vmid with its tail at 29 to 115 mV, so vctrl added current to the auxiliary pair instead of steering it. Kvco at the lock point ran from 29 MHz/V at ss_hot to 373 MHz/V at ff_cold, and the bandwidth reached 9.5 MHz at ff_cold.
     - blocks bandwidth and lock
     - A steering pair degenerated by rppd between split tail halves, sized from its vctrl = 1.0 V end.
     - ring bench figures kvco_mhz_v and tail_min_v; model bench rows bandwidth and peaking at every corner
   * - F2
     - The stages never switched fully (58 to 111 mV of swing at tt against the replica's 234 to 290 mV), so frequency followed stage gain and a fixed code drifted 16% from -40 to 125 C.
     - blocks drift, risks jitter and buffer drive
     - Every stage reaches at least 0.7 of the replica's swing at every corner and band, and the ring's current and swing come from the PTAT core.
     - ring bench figure swing_ratio (project row swing) and drift_margin_mhz (project row drift)
   * - F3
     - Up and down overlapped for 470 to 670 ps, the up path had one more inverter and no cascode, and the net charge with ref and fb in phase was 0.6 fC at tt and 1.1 fC at ss_hot a cycle, a static offset of 20.7 ps at tt against the 20 ps lock window.
     - blocks lock
     - Up and down paths of equal depth, both sources cascoded, and a static offset within 10 ps at every corner and both ends of vctrl.
     - pump bench figure offset_ps, read once vctrl has settled from the enable (project row static_offset); loop bench rows lock_typical and lock, with fb buffered like ref ahead of the pfd so that both inputs see equal edges (doc/failures/loop-static-offset-fb-edge.rst)
   * - F4
     - The ring and cell testbenches ran on a bench Vbe/R bias with an ideal vmid and 30 fF loads, and the divider testbench on ideal currents, so the whole deck ran 0.57% faster than the ring testbench's lock point and fb slipped 20 to 34 ps a cycle in the ten-cycle transistor run.
     - blocks lock on transistors, voids range and divider figures
     - Every testbench runs with the real bias cell and real loads, and the transistor run takes its lock point from the whole deck.
     - ring, cell and divider benches; loop bench transistor run
   * - F5
     - The cell testbench raised the per-stage common-mode gain to the fourth power, but the common-mode ring of this cell is the two-stage loop through the auxiliary pairs, so the printed ratio overstated the margin about 260 times.
     - risks selftest, hides the planted fault
     - The common-mode loop gain is the larger of the two-stage loop through the auxiliary pairs and the four-stage loop.
     - cell bench row mode_ratio; the selftest bench is not built yet
   * - F6
     - The load PMOS reached 1.355 V gate to source at ss_hot, band 63.
     - device limit
     - Loads and replica resized, every low-voltage terminal pair held within 1.32 V.
     - ring bench figure lv_max_v (project row lv_max)
   * - F7
     - The loop bench's two runs took 44 CPU-minutes at tt and were stopped at 30 minutes, so no loop row was judged.
     - blocks every loop row
     - The settling run's oscillator and main divider are one phase-domain block, the transistor run takes its lock point from short runs of the whole deck beside the settling run, and the bench keeps within 25 minutes of wall time a corner with at most three ngspice processes.
     - loop bench figure loop_cpu_min at every corner
   * - F8
     - The range margins were 4.4% (fmax at ss_hot) and 2.6% (fmin at ff_cold) on the schematic, which extraction can remove.
     - risks range on the extracted ring
     - At least 5% of margin at every corner on the schematic with estimated wire, measured again on the extracted ring.
     - ring bench rows range_low and range_high, 5.3% of margin at ss_hot (fmax) and 7.1% at ff_cold (fmin) on the schematic (doc/failures/ring-range-margin.rst); the extracted ring is not built yet

Review of the revised plan
--------------------------

The plan as revised for F1 to F8 was worked by hand calculation with the kit's model cards, with no circuit simulation, by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - An overlap of 100 to 150 ps put every in-lock pulse where latching level shifters are nonlinear, so the step response differed from a 50 uA model by 18 to 42% of the step, and the reset delay of kit cells spreads 1.97 times over the corners.
     - blocks model agreement and bandwidth
     - The overlap stays long enough that the charge is linear in the width difference at every corner, the shifters do not latch, and the model takes the pump's charge slope at the in-lock width as Icp.
     - pump bench figures slope_ua (0.93 to 1.29 times the copy current at the three corners) and overlap_ps; model bench; loop bench row model_agreement
   * - P2
     - With a fixed degeneration and a PTAT tail, Kvco/f goes as 1/(band current x T), 3.2 to 3.5 times between ss_hot and ff_cold, so the drift row and the ff_cold bandwidth could not both hold, and rppd's own coefficient left -3% of fixed-code drift.
     - blocks bandwidth or drift
     - Icp is a copy of the ring's band current, vswing takes a share of rhigh against rppd's coefficient, and the smallest fine range (ss_hot, top bands, 125 C) sets the degeneration.
     - model bench rows bandwidth and peaking; ring bench figures drift_margin_mhz and icp_ua
   * - P3
     - A 20 us settle wait after every ring start made one self-test run 21 us of transistor ring, and a band-step time constant of 4 us on the running ring took hours to measure.
     - blocks selftest and the CI budget
     - No wait in the mode check, an 8-cycle window in the selftest bench, and the band-step time constant taken with ring_en low.
     - ring bench figure band_settle_ns; logic bench case selftest_window (8-cycle window, mode check within 0.3 us); the selftest bench is not built yet
   * - P4
     - Duty correctors settling near 100 ns and a single-pole detector average of at least 18 ns made one quadrature sample about 0.8 us of simulation.
     - blocks the CI budget
     - Duty correctors settle within 150 ns and a two-pole detector average settles within 15 ns, so a sample runs about 0.5 us.
     - duty bench figure settle_ns, 65 to 105 ns over the corners; quadrature bench CPU time, about 75 to 100 CPU-minutes a sample at tt with the two-pole detector and the four-cycle trim trial, still open
   * - P5
     - At -40 C and vctrl 1.0 V the vctrl-side source of a degenerated split-tail pair falls to about 0.1 V, where the DAC legs leave saturation.
     - blocks range and Kvco at cold
     - The pair is sized from its vctrl = 1.0 V end and its vctrl-side tail stays above 0.3 V at -40 C.
     - ring bench figure tail_min_v (project row steering_tail)

Review of the corners
---------------------

The loop as it stood after locking at every corner was reviewed by reading the netlists, benches, notes and a clean-clone sign-off run, with small single-block runs at tt, on three kinds of failure: the ring's noise and the jitter estimate, the quadrature and self-test path with the logic, and the sign-off's cost.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The replica's vload filter had its pole at 400 kHz, and the replica amplifier's flicker noise on vload gave 11.1 ps of the 13.65 ps at tt.
     - blocks jitter
     - 1 Mohm of rhigh with the same 8 pF (about 20 kHz), outside the replica loop. pll_ctrl waits five of the measured band-step time constants.
     - model bench jitter source replica; ring bench figure band_settle_ns with ring_en low and the row band_settle
   * - N2
     - The ring's own nodes gave 6.35 ps, near the collector shot-noise limit of 0.39 mA tails, and 3.3 MHz of loop bandwidth left too much of it.
     - blocks jitter
     - Twice the stage current at equal node voltages (tail units, pairs, delay capacitors and loads), the degeneration halved, and the loop filter at 48 k, 15 pF and 0.24 pF.
     - model bench rows bandwidth, peaking and jitter; loop bench row power. The pump copy is four tail units and the pump's drivers hold its static offset at 98 uA (doc/failures/pump-offset-current.rst), so the bandwidth is 4.93, 5.14 and 4.82 MHz at tt, ss_hot and ff_cold (model bench, schematic, clean-clone CI run at 183b4f8)
   * - N3
     - The estimate added the eight nodes' noise in power, while the two sides of a stage are correlated (rho -0.41 at the crossings).
     - understates jitter
     - The impulse sensitivity is taken for the differential and the common-mode charge of a stage, each with its own noise and their cross density.
     - model bench jitter source ring; tests/test_noise.py
   * - N4
     - The band DAC's fold mirror (20/0.5 um) set vbn's noise, about 2.9 ps.
     - blocks jitter
     - Fold devices at 2 um length with the area raised.
     - model bench jitter source bias and dac; ring bench rows range_low, range_high, drift. The band DAC runs at twice its current with a 240/2 um fold mirror, the output side 0.4% wider to keep the short mirror's channel-length gain at the lock bands, and the bias and dac share is 1.04 ps at tt (model bench, schematic, doc/failures/ring-noise-current.rst)
   * - N5
     - With ring_en low the kick met stage 0's own tail current and the ring ran on at 45 mV.
     - blocks selftest
     - Stage 0's tail is switched off at its foot while ring_en is low, and the other stages carry identical always-on switches.
     - ring bench figures stop_swing_mv and start_ns
   * - Q1
     - The detector averaged through rhigh dividers, which left 1.86 mV a degree and 9.6 degrees of offset, one sigma, against a trim of plus and minus 2.85 degrees.
     - blocks quadrature and the monitor
     - The XOR's average is taken at its own level into an HBT preamplifier ahead of a PMOS-input clocked latch.
     - make detector_offset, 40 seeds at tt (doc/quadrature-detector-offset.rst); detector testbench quadrature_detector in benches/long.toml
   * - Q2
     - A trim step moves the Q buffer's duty, but the decision was sampled before its corrector settled.
     - false quadrature and duty figures
     - pll_ctrl holds each trim code and each monitor read until the corrector has settled (DUTY_SETTLE_NS from the duty bench's worst settle_ns).
     - logic bench trim-hold check; the quadrature bench's own settled form is not built yet
   * - Q3
     - A common-mode ring moved the differential taps by only about 65 mV, so neither chain counted it.
     - weakens the mode check
     - A single-ended emitter follower on every ring node, the one on s3p feeding the mode chain, and a retry that stops the ring for a few cycles only.
     - divider bench figures cm_count_main, cm_count_mode and the 8-cycle window counts; logic bench retry-stop check
   * - Q4
     - In one ss_hot sample the duty comparator's latch offset exceeded what its preamplifier gave, so the monitor faulted a good buffer.
     - monitor faults good chips
     - A 24/1.5 um input pair in weak inversion with 100 k loads, a larger clocked pair and latch.
     - duty bench, the monitor's opposite decisions in every mismatch sample at every corner
   * - Q5
     - The duty bench drove one buffer from stand-ins and printed no I-to-Q duty difference.
     - bench stand-in
     - Both buffers from ring_tap cells, Q at both ends of its trim.
     - not built in the sign-off form yet (signoff/pending)
   * - S1
     - The sign-off run could not take the remaining benches within CI's two hours.
     - blocks CI
     - Budgets for the quadrature, selftest and loop benches, and the whole run's wall time printed.
     - .ci/run prints its wall time; each bench prints its CPU time
   * - S2
     - At four benches at a time half the cores idled until the loop started.
     - wastes CI time
     - More benches at a time once the quadrature and selftest benches are in.
     - open, still four benches at a time (signoff/pending)
   * - S3
     - The whole-deck probes and ten-cycle runs kept chgtol at 1e-16.
     - wastes CI time
     - chgtol 1e-14 with a recorded comparison, and one ten-cycle run whose reference steps halfway.
     - tried at tt and not kept: 1e-14 moved the lock point by 15 mV, and the stepped run's first half gave a charge of the wrong sign (doc/failures/loop-wall-time-merged.rst, signoff/pending)
   * - S4
     - The settling run's parameter runs went one at a time, and three fed no figure.
     - wastes CI time
     - Parameter runs side by side, and only those that feed a figure.
     - open; a side branch dropped four runs that feed no loop figure but kept them one at a time, because side by side they delayed the probes (doc/failures/loop-wall-time-merged.rst, signoff/pending)
   * - S5
     - The logic bench's model carried fits typed in a day earlier (Icp 142 uA at ss_hot against 77 uA measured).
     - logic bench tests another chip
     - The model takes its fits from tb/analog_fits.toml, which names each figure's run.
     - tests/test_analog_fits.py holds the table within 10% of doc/signoff_values.csv (make signoff_values)

Review of the revised plan, second round
----------------------------------------

The plan as revised for N1 to S5 was read with the requirements and the netlists, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A follower on s3p into a cml_div2 with its own input follower put two Vbe drops ahead of the clock pair, whose tail sat near 0.1 V at tt and below ground at -40 C and 2.375 V.
     - blocks start-up
     - The first mode latch (cml_div2_direct) takes its clock pair straight from mode_in and a matched follower of the mid-level.
     - divider bench at tt, ss_hot, ff_cold and ss_cold (doc/failures/divider-mode-follower.rst)
   * - V2
     - The settle wait was an 11-bit timer that cut five 8 us time constants to 1.7, and the ring had almost no current for about 8 us after power-up.
     - blocks band search and start-up
     - Every timer sized from its parameter with a check at elaboration, the settle wait from the worst measured time constant, one bias wait after reset, none on retries.
     - tests/test_rtl_elaboration.py; logic bench settling and bias-wait checks; row band_settle
   * - V3
     - Under band override a passed mode check still went to lock, so a self-test without a pump never reached the monitor.
     - blocks selftest
     - A self-test started through ctrl bit 4 under the forced band and trim: stop, start, mode check and the monitor's counts.
     - logic bench self-test cases; the selftest bench is not built yet
   * - V4
     - The plan's loop values gave 5.97 MHz at rppd +11%, and the jitter budget summed to 4.96 ps.
     - risks bandwidth and jitter
     - Icp Kvco held near its tt value, the bandwidth under 5.7 MHz at every point, bias and DAC noise toward 1 ps.
     - model bench rows bandwidth and peaking, Icp Kvco printed at each point against the design's 7.5 uA GHz/V; jitter sources. With four tail units in the pump copy it spans 0.90 to 1.00 of it at tt, 0.89 to 0.91 at ss_hot and 0.83 to 1.12 at ff_cold, whose spread stays open, the bandwidth is 4.93, 5.14 and 4.82 MHz and the jitter at tt 4.02 ps with the bias and dac at 0.92 ps (clean-clone CI run at 183b4f8, signoff/pending)
   * - V5
     - A 5-bit trim sized for 0.5 degree a code at ss_hot spans only plus and minus 4.3 degrees at ff_cold.
     - blocks quadrature and the monitor
     - A 6-bit qtrim through the Q out_buffer, pll_ctrl and its register.
     - duty bench's trim deck (python3 benches/duty.py trim); the span at ff_cold is about plus and minus 2 degrees (signoff/pending, trim_step)

Found in the benches
--------------------

A fault found later by running the design, not by a review, is kept here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - After a 100 us vcc ramp the PTAT core was still off 110 us later at tt and ff_cold, since the start-up sensed gate voltages.
     - blocks start-up
     - Each core's start node is released by a copy of that core's current.
     - bias bench row ramp_start
   * - B2
     - Ring and pump load vctrl with 0.63 to 0.80 pF, which the model left out; peaking reached 1.75 dB.
     - blocks peaking and jitter
     - Load measured at every window point; loop_filter 44 k, 20 pF, no ripple capacitor.
     - model rows peaking, vctrl_load
