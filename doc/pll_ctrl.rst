pll_ctrl
========

pll_ctrl is the start-up sequencer and monitor of solidquad. It is synthesisable SystemVerilog in rtl/ (pll_ctrl.sv, which also holds the quadrature trim search pll_ctrl_trim, with its counter and synchroniser, pll_ctrl_count.sv and pll_ctrl_sync.sv), clocked at 78.125 MHz from refdiv, with an asynchronous active-low reset. Every flip-flop is reset, in the fb and mode domains as well, so every output is known as soon as rst_n is low, whether or not a clock runs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - use
   * - clk, rst_n
     - in
     - 1
     - 78.125 MHz from refdiv, asynchronous reset
   * - fb, mode
     - in
     - 1
     - main and mode divider outputs, each counted in its own clock domain
   * - qd_out, dc_i, dc_q
     - in
     - 1
     - detector and duty comparator decisions, each through a two-stage synchroniser
   * - band
     - out
     - 6
     - ring band code
   * - qtrim
     - out
     - 6
     - delay trim of the Q out_buffer, mid code 32
   * - ring_en, mode_en, cp_en, preset, qd_swap
     - out
     - 1
     - ring, mode divider, pump, filter preset, detector swap
   * - dc_shift
     - out
     - 2
     - duty comparator threshold of both out_buffers
   * - ready, locked, fault
     - out
     - 1
     - status
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, in, in, out
     - 3, 8, 1, 8
     - register port

dc_shift drives both out_buffers. 2'b00 puts the duty comparator's threshold at 50%, 2'b01 shifts it up to 51.5% and 2'b10 down to 48.5%. The out_buffer takes dc_shift[0] on its shift_up port and dc_shift[1] on shift_dn. qd_out high asks for a lower qtrim code in the unswapped state. In the swapped state the detector's answer is inverted and pll_ctrl inverts it back.

Start-up
--------

A start runs after every reset release and after every write of ctrl.start. All steps sit inside one retry loop. A step that fails turns the ring off (ring_en low, pump off, preset high, mode divider off), holds it off for 4 cycles (STOP_CYCLES, enough for the kick to hold it still), starts it again at band 32 and counts a retry. A retry waits neither for the bias nor for the band to settle. A failure with three retries already counted sets fault, and the status register keeps the step that failed. The step of the last failure stays in the status register after a successful retry as well.

0. Bias. The first start after reset waits until 110 us have passed since reset release, so that the bias filters have charged. A start written through ctrl during that time waits for the rest of it. The bias testbench holds every bias output to its operating point 110 us after vcc ramps of 100 us and 1 ms end (row ramp_start).
1. Mode check. ring_en and mode_en rise together and fb and mode are counted over the short window (window register, 64 cycles after reset). There is no settle wait, because both counts come from the same ring. The counts must agree within one count, and fb must lie between 7/8 and 9/2 counts a cycle, which covers the ring's range at every corner.
2. Band search. With cp_en low and preset high, band[5:0] is searched bit by bit from the top over 512-cycle windows (target 1024 counts, 0.1% a count). A bit is dropped when its count is above the target. Band 0 is counted as well when every trial was too fast. The band whose count lies nearest the target is kept, which is the nearer of the last two bands.
3. Calibration check. The search fails as a calibration fault when the kept band is 0 with a count above 1036, or 63 with a count below 1012. The margin of 12 counts (1.2%) is about half the smallest fine range.
4. Lock. preset falls and cp_en rises. Up to four 1024-cycle windows are counted, and lock is declared on a window of exactly 2048 within one count.
5. Quadrature trim. After the duty correctors have settled, qtrim[5:0] is searched bit by bit with qd_swap low and then high. Each trial holds its code for 17 cycles: the Q corrector's settling (13 cycles), then the detector's average, two synchroniser stages and the deciding edge. Both codes are kept and their mean, rounded to the nearer code, is applied.
6. Monitor. mode_en rises, fb and mode are counted over the short window, and both the mode rule of step 1 and fb within one count of twice the window must hold. The detector is read one code below and one code above each swap state's own code and must change its decision both times. Each duty comparator is then read with dc_shift at 2'b01 and at 2'b10, with the mean code restored, and must give opposite decisions. Every trim change in the monitor is held for 19 cycles before the read that follows it. mode_en then falls, and ready rises when all five monitor bits are set.

The trim step has no failure of its own. A search that ends against a stop leaves a code whose nudge cannot change the decision, so the monitor fails.

Every count that follows a band change waits five band-step time constants first. The count handshake adds about seven cycles before counting starts.

Self-test
---------

A write of ctrl with bit 4 set starts a self-test under the forced band and trim codes (band and qtrim registers), whatever the override bits. The self-test holds the ring off for 4 cycles, starts it with the mode divider on, runs the mode check and then the monitor's two counts, and ends with the ring running, the pump off and the preset on. It waits for neither the bias nor a band change, and it does not lock. The mode and frequency bits of the monitor register report the counts, and its quadrature and duty bits stay clear. A failed mode check or count is retried as in a start, so a ring that stays in common mode ends in fault with step 1 after three retries. ctrl bit 4 reads high from the write until the self-test ends, passed or faulted. With the window register at 8 cycles a passed self-test ends 538 ns after its write (logic testbench, case self_test_good_ring, run build/logicwork/l3).

Timers
------

Every wait is a parameter, converted to clk cycles rounded up. Each timer takes its width from the longest wait loaded into it, and elaboration stops with an error when a parameter does not fit a fixed field (window register, retry count, lock-window count, 14-bit counters) or its timer. Icarus and yosys with read_slang both honour these checks.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - cycles
     - source
   * - BIAS_SETTLE_NS
     - 110000
     - 8594
     - bias bench ring_settle_us after a 1 us vcc ramp, 106.3 us at tt, 107.4 us at ss_hot and 90.9 us at ff_cold (signoff sim bias, runs build/s18_bias2_tt, s18_bias3_ss_hot and s18_bias2_ff_cold, schematic), rounded up
   * - BAND_TAU_NS, waited five times
     - 12000
     - 4688
     - ring bench band_settle_ns with the 1 Mohm, 8 pF replica filter, worst corner 10.69 us at ss_hot (9.81 us at tt, 7.73 us at ff_cold, schematic), rounded up
   * - DUTY_SETTLE_NS
     - 160
     - 13
     - duty bench settle_ns, worst sample 104.5 ns at ss_hot (runs build/duty2/final2_tt, final2_ss_hot and final2_ff_cold), with half again as margin
   * - STOP_CYCLES
     - 4
     - 4
     - ring held off on a retry or a self-test
   * - TRIM_CYCLES
     - 3
     - 3
     - detector average and synchroniser, after the corrector's wait
   * - DECISION_CYCLES
     - 5
     - 5
     - comparator clock, synchroniser and spare, after the corrector's wait
   * - ACK_TIMEOUT
     - 16
     - 16
     - count handshake time-out

Lock watch
----------

After ready, fb is counted in 1024-cycle windows without a break. A window more than one count away from 2048, or a count that times out, is loss of lock and clears ready and locked. The band then steps by one toward the error, waits the band-settle time and runs the lock step again, at most twice. After two steps without lock, or at band 0 or 63, band search runs again from the top with the pump off and the preset on, and a lock that fails after it counts as a failed lock step in the retry loop. Trim and monitor are not repeated after a relock. A write of ctrl.monitor while ready runs the monitor once more at the end of the current window.

Counting
--------

fb and mode each have a 14-bit counter clocked by its own divider output (pll_ctrl_count). The clk domain drives two levels, clear and run, which reach the counter through two flip-flops of its own clock and come back as acknowledges through two flip-flops of clk. A count goes through these phases:

1. Both acknowledges of the previous count must be low.
2. clear is raised until its acknowledge returns.
3. clear falls and run rises for exactly the window, counted in clk cycles.
4. run falls, and the counter value is taken once the run acknowledge has been seen high and then low again.

Start and stop cross with the same latency, so a count is exact within one count. The first, second and last phases each time out after 16 clk cycles. A divider that stops, which the main divider can do in common mode, therefore ends in a failed count rather than a hang, and a failed count fails its step. The counter value is read while its own clock cannot change it, and the flow must treat that path as a false path.

Start-up time
-------------

A start takes 110 us of bias wait, a band search of six or seven trials of 60 us wait and 6.6 us count each, a band-settle wait and at least one lock window before trim and monitor. In the logic testbench every normal start reaches ready 589.4 to 589.5 us after reset release, and a search that ends on band 0 at 656.1 us (``signoff sim signoff/solidquad.toml logic --corner tt``, run build/s17_logic2, see Verification). A search that ends on band 0 costs one more wait and window, each further lock window 13.3 us, and each retry a whole start-up without the bias wait.

Registers
---------

Writes take effect at the clk edge with reg_we high. reg_rdata is registered and shows the register at reg_addr one cycle later.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
     - reset
   * - 0
     - ctrl
     - [0] start (set on write, cleared when taken), [1] band override, [2] trim override, [3] monitor start (cleared when taken), [4] self-test start (reads high until the self-test ends)
     - 0x01
   * - 1
     - band
     - [5:0] band code. Reads the band output. A write sets the forced code, which drives band at once under band override or during a self-test.
     - 32
   * - 2
     - qtrim
     - [5:0] trim code. Reads the qtrim output. A write sets the forced code, which drives qtrim at once under trim override or during a self-test.
     - 32
   * - 3
     - window
     - [7:0] short window of the mode check and the monitor, in clk cycles
     - 64
   * - 4
     - status
     - [0] ready, [1] locked, [2] fault, [5:3] failing step, [7:6] retries
     - 0
   * - 5
     - count low
     - [7:0] last fb count
     - 0
   * - 6
     - count high
     - [5:0] last fb count, bits 13 to 8
     - 0
   * - 7
     - monitor
     - [0] mode, [1] frequency, [2] quadrature, [3] duty I, [4] duty Q
     - 0

Under band override the search is skipped and the forced band is used from the mode check on. A loss of lock then reruns the lock step on the same band. Under trim override both swap states take the forced code, so the monitor nudges about it.

.. list-table::
   :header-rows: 1

   * - failing step
     - code
   * - none
     - 0
   * - mode check
     - 1
   * - band search (a count timed out)
     - 2
   * - calibration (band 0 or 63 without the target)
     - 3
   * - lock
     - 4
   * - monitor
     - 5

Verification
------------

The logic testbench (tb/test_pll_ctrl.py, run by tb/run.py as bench logic) runs the RTL in Icarus through cocotb against a model of the analog part (tb/pll_model.py). The model takes every fit from tb/analog_fits.toml, which names the run of each figure. The ring follows the loop bench's fit of each corner's lock band, f = funit (base + band) (1 + kt1 dv + kt2 dv^2) with dv = vctrl - vmid. The base is set so that the step from band 0 to band 1, the largest, equals the ring bench's band_step_pct, and funit is scaled so that the lock band keeps the fit's frequency. Its band current settles as a first-order lag of the ring bench's band-step time constant. The closed loop is the phase-domain step response of solidquad.loop_model with that corner's Kvco, pump charge slope and filter, and a lock point outside 1.0 to 1.8 V rails vctrl. The ring stays still until the corner's bias settling time (bias bench, ring_settle_us) has passed, except in the self-test cases, which start from a settled bias as the selftest bench does. In common mode the ring runs at 0.48 of its frequency, the mode divider counts it, and the main divider stops or self-oscillates. The detector decides on the quadrature error plus its offset, with the error's sign inverted by the swap, and the duty comparators compare a duty cycle with the threshold that dc_shift sets. The detector decides one clk cycle after a code change, since its average settles within a cycle, and the duty comparators two. Until the corner's corrector settling time has passed after a qtrim change, the detector's and the Q duty comparator's answers are inverted, so a decision read too early misleads the search or the monitor.

The model advances one clk cycle a step and places each fb and mode edge at its modelled time within the step. During a wait of more than 64 cycles with no count running, the testbench steps the model without driving fb and mode edges, and it ends such a stretch at any change of a control output, the sequencer state, the reset or a register write. A bench run therefore takes 3.4 CPU-minutes (run build/logicwork/l3), although a start takes about 39,000 clk cycles. A case fails as soon as the ring has started more than four times since the last start or self-test, so a retry loop that never ends is caught without waiting for the case's time limit.

tests/test_analog_fits.py holds every fit that has a row within 10% of doc/signoff_values.csv, a copy of the values file of the sign-off run (build/signoff/solidquad/spec/values.csv, columns row, where, value, unit and netlist, copied by make signoff_values). The present copy is the values file of the clean-clone CI run at 183b4f8. Kvco, Icp, the band step and the band-step time constant are held to its rows kvco_lock, icp, band_step and band_settle, and the slope of the ring fit at the lock point is held to the table's Kvco. The ring fit, the loop filter, the trim step, the corrector settling and the bias settling have no figure in the sign-off run, and the table names the bench run of each.

.. list-table::
   :header-rows: 1

   * - case
     - what it checks
     - design review
   * - normal_start_tt, normal_start_ss_hot, normal_start_ff_cold
     - start at each corner's fit with 512- and 1024-cycle windows: nearest band, lock, residual quadrature error of at most one trim step, status, monitor bits, at least five of the slowest band-step time constants (and at least five of 12 us) between a band change and its count, the first ring_en at least the slowest bias settling after reset, and every trim code held for at least 12 cycles before the next change or duty read
     - D1, V2, Q2
   * - selftest_window
     - the same start with the window register at 8 cycles, and the mode check over within 0.3 us of ring_en rising (218 ns)
     - P3
   * - between_bands_lower, between_bands_upper
     - target 0.35 and 0.65 of a band step above band 24, where the nearer band must be kept
     - R3
   * - band_low_end, band_high_end
     - target within reach of band 0 and of band 63
     - R3
   * - calibration_too_fast, calibration_too_slow
     - target out of reach below band 0 and above band 63, fault with step 3
     - R3
   * - common_mode_recovers
     - first start in common mode with fb stopped, one retry with the ring held off for 4 to 8 cycles, then lock
     - R2, D2, V2
   * - common_mode_stays
     - every start in common mode with the main divider self-oscillating, fault with step 1 after three short retries
     - R2, V2
   * - fb_stopped, mode_stopped, still_ring
     - a dead main divider, a dead mode divider and a ring that never starts, each a fault with step 1
     - D2
   * - fb_stops_after_lock
     - fb stops after ready, so the stop of the running lock window never crosses back: loss of lock, a failed search and a fault with step 1
     - D2
   * - loss_of_lock_band_step, loss_of_lock_search
     - the ring moved 3% and 10% fast after ready: ready falls, then one or two band steps relock it, or band search runs again
     - R3
   * - detector_offset
     - a detector offset of eleven trim steps, where a nudge about the mean code would change no decision
     - D3
   * - duty_error
     - Q duty cycle of 52%, fault with step 5 and the duty Q monitor bit clear
     - D4
   * - reset_in_mode_check, reset_in_band_search, reset_in_lock, reset_in_trim, reset_in_monitor, reset_in_run
     - reset in the middle of each step: every output at its reset value, then a normal start
     -
   * - registers, band_override, trim_override, monitor_restart
     - reads and writes of every register, restart through ctrl, forced band and trim, a forced trim code that fails the monitor, a monitor run on request
     -
   * - self_test_good_ring
     - self-test under the forced band and trim with an 8-cycle window: no bias wait, no pump, no preset release, the forced codes throughout, mode and frequency bits set, no retry, over within 1 us
     - V3
   * - self_test_common_mode_recovers, self_test_common_mode_fault
     - the self-test of a ring in common mode at its first start, or at every start: one retry and a pass, or three short retries and a fault with step 1 within 3 us
     - V3, R2

The testbench prints failures and names every failed case. A case missing from cocotb's results counts as failed. The reset test (tb/reset_tb.sv, run by tb/reset.py as bench reset) holds clk, fb and mode low, high or toggling and every other input at 0 or at all ones, in all 1728 combinations. It drives rst_n unknown, then low, then high, and counts the output bits that are unknown or floating at the end of reset and 290 ns after its release. tests/test_rtl_elaboration.py shows that Icarus and yosys stop on a parameter one past its field and that the wait timer grows with BAND_TAU_NS. The planted fault faults/retry_counter.patch makes the retry counter never expire.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source and run
   * - logic.failures
     - 0 of 33 cases
     - model, ``signoff sim signoff/solidquad.toml logic --corner tt -j 1 --out build/logicwork/l3``, 3.4 CPU-minutes
   * - reset.unknown_outputs
     - 0
     - RTL, ``signoff sim signoff/solidquad.toml reset --corner tt -j 1 --out build/logicwork/reset1``
   * - logic.failures with faults/retry_counter.patch
     - 10, every case that expects a fault
     - model, the same command on a patched copy in build/logicwork/fault/copy (output build/run there), 3.5 CPU-minutes
   * - synthesis
     - 2442 cells, 306 flip-flops, no problem found by check
     - ``yosys -p "read_slang rtl/pll_ctrl_sync.sv rtl/pll_ctrl_count.sv rtl/pll_ctrl.sv --top pll_ctrl; synth -top pll_ctrl; stat"``, log build/logicwork/synth1.log, generic cells
