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
     - divider bench figures count, cm_count_main and cm_count_mode; selftest bench and pll_ctrl not built yet
   * - R3
     - A 64-cycle window (0.78% a count) let band search end one band off with vctrl railed, declared lock 0.26% low and never fired loss of lock.
     - blocks lock from power-up
     - 512-cycle search windows, a last comparison of two bands, lock as exactly 2048 within one count, loss of lock stepping the band at most twice, and a calibration fault at code 0 or 63.
     - ring bench row band_overlap; the logic bench is not built yet
   * - R4
     - Exchanging I and Q at an XOR does not change its output, so the swap cancelled port skew but not the comparator offset (2.2 to 2.7 degrees worst of six).
     - risks quadrature
     - The swap exchanges the ports and inverts one input, and the logic inverts qd_out, so skew and offset both change sign and the mean of the two codes cancels them.
     - quad_detector has its swap; the quadrature bench is not built yet
   * - R5
     - The XOR nulls pulse centres, so a duty difference of 1.5% each between I and Q moves the rising edges by up to 5.4 degrees.
     - risks quadrature
     - I and Q duty difference budgeted at 0.4%, trim after the duty correctors settle, and quadrature measured on rising edges.
     - duty and quadrature benches, not built yet
   * - R6
     - An npn steering pair had no headroom at -40 C, and an LV NMOS pair saw 1.5 V drain to source at ff_cold.
     - blocks range at cold
     - NMOS steering pair with vmid = 1.4 V, vctrl 1.0 to 1.8 V, thick oxide or a cascode where an LV pair would exceed 1.32 V.
     - ring bench figure lv_max_v at every corner
   * - R7
     - At ss_hot the tail current falls to x0.76, so a 32 + band DAC topped out at 2.61 GHz.
     - blocks range_high
     - vswing from the same Vbe as the currents. The planned DAC of I_unit (48 + band) still fell short on the schematic, because frequency spreads 1.93 to 1 between ss_hot and ff_cold at a fixed code, so the DAC is now I_unit (30 + band) with steps of about 2.6% (doc/failures/ring-corner-range-2.rst).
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
     - pll_ctrl waits at least five replica time constants (20 us) after every band change or ring restart before it counts, and the logic bench's oscillator model settles the same way.
     - pll_ctrl and the logic bench, not built yet
   * - D2
     - With a ring in common mode the main divider may stop, so the fb count's stop never crosses back and the sequencer waits for ever, with no retry and no fault.
     - blocks selftest
     - Every count has a time-out in the clk domain, a missing acknowledge fails the step, and counters are cleared before each window. The logic bench gets cases with fb and mode stopped, which must end in fault.
     - pll_ctrl and the logic bench, not built yet
   * - D3
     - With detector skew and comparator offset of three trim steps, the two searches end at codes 13 and 19. A nudge of one step about the mean (16) changes no decision in either swap state, so a good chip fails the monitor.
     - blocks selftest
     - Both searched codes are stored, and the monitor nudges about each swap state's own code before restoring the mean. The logic bench's detector model carries an offset of several steps.
     - pll_ctrl and the logic bench, not built yet
   * - D4
     - The monitor nudges the duty comparators by one trim step, but the trim is a delay trim that leaves duty unchanged, and the I buffer's trim is tied, so a good chip fails or a stuck comparator passes.
     - blocks selftest
     - out_buffer gets a control from pll_ctrl that shifts its duty comparator's threshold to either side of 50% by the allowed error, and the monitor requires opposite decisions at the two settings.
     - out_buffer's threshold control, pll_ctrl and the duty bench, not built yet
   * - D5
     - The band is fixed at start-up. A chip locked at -40 C and warmed to 125 C keeps about 22 MHz of fine range for 165 degrees of drift, so lock can be lost under live traffic.
     - risks lock over temperature
     - The band chosen at either temperature end must still reach 2.5 GHz within vctrl 1.0 to 1.8 V at the other end. The case holds for the first-cut ring: frequency falls about 16% from -40 to 125 C at a fixed code against a fine range of 3.4 to 5.7%, so the margin is -290 to -460 MHz (doc/failures/ring-temperature-drift.rst).
     - ring bench figure drift_margin_mhz; open and listed in signoff/pending
