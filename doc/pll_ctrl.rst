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
     - 5
     - delay trim of the Q out_buffer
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

A start runs after every reset release and after every write of ctrl.start. All steps sit inside one retry loop. A step that fails turns the ring off (ring_en low, pump off, preset high, mode divider off), waits the settle time of 204 cycles (2.6 us), starts the ring again at band 32 and counts a retry. A failure with three retries already counted sets fault, and the status register keeps the step that failed. The step of the last failure stays in the status register after a successful retry as well.

1. Mode check. ring_en and mode_en rise together and fb and mode are counted over the short window (window register, 64 cycles after reset). There is no settle wait, because both counts come from the same ring. The counts must agree within one count, and fb must lie between 7/8 and 9/2 counts a cycle, which covers the ring's range at every corner.
2. Band search. With cp_en low and preset high, band[5:0] is searched bit by bit from the top over 512-cycle windows (target 1024 counts, 0.1% a count). A bit is dropped when its count is above the target. Band 0 is counted as well when every trial was too fast. The band whose count lies nearest the target is kept, which is the nearer of the last two bands.
3. Calibration check. The search fails as a calibration fault when the kept band is 0 with a count above 1036, or 63 with a count below 1012. The margin of 12 counts (1.2%) is about half the smallest fine range.
4. Lock. preset falls and cp_en rises. Up to four 1024-cycle windows are counted, and lock is declared on a window of exactly 2048 within one count.
5. Quadrature trim. After 12 cycles (150 ns) for the duty correctors, qtrim is searched bit by bit with qd_swap low and then high, four cycles a trial (TRIM_CYCLES of three and the deciding edge), which the detector's two-pole average allows. Both codes are kept and their mean, rounded to the nearer code, is applied.
6. Monitor. mode_en rises, fb and mode are counted over the short window, and both the mode rule of step 1 and fb within one count of twice the window must hold. The detector is read one code below and one code above each swap state's own code and must change its decision both times. Each duty comparator is read with dc_shift at 2'b01 and at 2'b10 and must give opposite decisions. mode_en then falls, and ready rises when all five monitor bits are set.

The trim step has no failure of its own. A search that ends against a stop leaves a code whose nudge cannot change the decision, so the monitor fails.

Every count that follows a band change waits the settle time first (SETTLE_CYCLES, 204 cycles or 2.6 us). The filter of the ring's load bias sets the band-step time constant, which the ring bench measures as 426, 521 and 344 ns at tt, ss_hot and ff_cold (runs build/ringnoise/ring3_tt, ring3_ss_hot and ring3_ff_cold, schematic), so five of the slowest take 2.6 us. The count handshake adds about seven cycles before counting starts.

Lock watch
----------

After ready, fb is counted in 1024-cycle windows without a break. A window more than one count away from 2048, or a count that times out, is loss of lock and clears ready and locked. The band then steps by one toward the error, waits the settle time and runs the lock step again, at most twice. After two steps without lock, or at band 0 or 63, band search runs again from the top with the pump off and the preset on, and a lock that fails after it counts as a failed lock step in the retry loop. Trim and monitor are not repeated after a relock. A write of ctrl.monitor while ready runs the monitor once more at the end of the current window.

Counting
--------

fb and mode each have a 14-bit counter clocked by its own divider output (pll_ctrl_count). The clk domain drives two levels, clear and run, which reach the counter through two flip-flops of its own clock and come back as acknowledges through two flip-flops of clk. A count goes through these phases:

1. Both acknowledges of the previous count must be low.
2. clear is raised until its acknowledge returns.
3. clear falls and run rises for exactly the window, counted in clk cycles.
4. run falls, and the counter value is taken once the run acknowledge has been seen high and then low again.

Start and stop cross with the same latency, so a count is exact within one count. The first, second and last phases each time out after 16 clk cycles. A divider that stops, which the main divider can do in common mode, therefore ends in a failed count rather than a hang, and a failed count fails its step. The counter value is read while its own clock cannot change it, and the flow must treat that path as a false path.

Timing at 78.125 MHz
--------------------

The times below come from a scratch trace of the testbench's normal start at each corner (model, build/timing, with the four-cycle trim trial), counted from reset release. They are the same at tt and ff_cold, and the band search at ss_hot takes one cycle more.

.. list-table::
   :header-rows: 1

   * - step
     - clk cycles
     - time
   * - ring off and restart
     - 206
     - 2.64 us
   * - mode check, 64-cycle window
     - 73
     - 0.93 us
   * - band search, 6 windows of 512 cycles
     - 4358
     - 55.8 us
   * - lock, first window
     - 1238
     - 15.8 us
   * - quadrature trim
     - 53
     - 0.68 us
   * - monitor, 64-cycle window
     - 111
     - 1.42 us
   * - start-up to ready
     - 6040
     - 77.3 us

A search that ends on band 0 costs one more wait and window (726 cycles), each further lock window 13.3 us, and each retry a whole start-up again. With the window register at 8 cycles the mode check and the monitor each take 56 cycles fewer.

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
     - [0] start (set on write, cleared when taken), [1] band override, [2] trim override, [3] monitor start (cleared when taken)
     - 0x01
   * - 1
     - band
     - [5:0] band code. Reads the band output. A write sets the forced code, which drives band at once under band override.
     - 32
   * - 2
     - qtrim
     - [4:0] trim code. Reads the qtrim output. A write sets the forced code, which drives qtrim at once under trim override.
     - 16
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

The logic testbench (tb/test_pll_ctrl.py, run by tb/run.py as bench logic) runs the RTL in Icarus through cocotb against a model of the analog part (tb/pll_model.py). The ring follows the loop bench's fit of each corner's lock band, f = funit (36 + band) (1 + kt1 dv + kt2 dv^2) with dv = vctrl - vmid, from make test on a clean clone (2026-12-20, the same figures as scratch runs build/trio_tt, trio_ss_hot and trio2_ff_cold). Its band current settles as a first-order lag of the ring bench's band-step time constant. The model's base of 36 units is that of ring_dac in cells/ring.sp. The closed loop is the phase-domain step response of solidquad.loop_model with that corner's Kvco, pump charge slope and filter, and a lock point outside 1.0 to 1.8 V rails vctrl. In common mode the ring runs at 0.48 of its frequency, the mode divider counts it, and the main divider stops or self-oscillates. The detector decides on the quadrature error plus its offset, with the error's sign inverted by the swap, and the duty comparators compare a duty cycle with the threshold that dc_shift sets. The detector decides one clk cycle after a code change, since its average settles within a cycle, and the duty comparators two. The model advances one clk cycle a step and places each fb and mode edge at its modelled time within the step.

.. list-table::
   :header-rows: 1

   * - case
     - what it checks
     - design review
   * - normal_start_tt, normal_start_ss_hot, normal_start_ff_cold
     - start at each corner's fit with 512- and 1024-cycle windows: nearest band, lock, residual quadrature error below one trim step, status, monitor bits, at least five of the slowest band-step time constants between a band change and its count
     - D1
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
     - first start in common mode with fb stopped, one retry, then lock
     - R2, D2
   * - common_mode_stays
     - every start in common mode with the main divider self-oscillating, fault with step 1 after three retries
     - R2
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
     - a detector offset of four trim steps, where a nudge about the mean code would change no decision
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

The testbench prints failures and names every failed case. A case missing from cocotb's results counts as failed. The reset test (tb/reset_tb.sv, run by tb/reset.py as bench reset) holds clk, fb and mode low, high or toggling and every other input at 0 or at all ones, in all 1728 combinations. It drives rst_n unknown, then low, then high, and counts the output bits that are unknown or floating at the end of reset and 290 ns after its release. The planted fault faults/retry_counter.patch makes the retry counter never expire.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source and run
   * - logic.failures
     - 0 of 30 cases
     - model, ``signoff sim signoff/solidquad.toml logic --corner tt -j 1 --out build/codemend/logic_final``, 2.3 CPU-minutes
   * - reset.unknown_outputs
     - 0
     - RTL, ``signoff sim signoff/solidquad.toml reset --corner tt -j 1 --out build/codemend/reset``
   * - logic.failures with faults/retry_counter.patch
     - 9, every case that expects a fault
     - model, tb/run.py on a patched copy in build/codemend/fault/copy, 3.4 CPU-minutes
