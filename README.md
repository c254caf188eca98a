solidquad
=========

solidquad is the receive-side quadrature clock generator of an SG13G2 SerDes macro. It is an integer-N charge-pump PLL that multiplies a 156.25 MHz reference by 16 and delivers I, Q and their complements at 2.5 GHz as 1.2 V CMOS clocks to four quarter-rate lanes. The oscillator is a four-stage differential dual-delay-path HBT CML ring. Each stage sums a main pair driven by the previous stage and an auxiliary pair fed forward from two stages back, fine tuning steers tail current between the two pairs, and a 6-bit tail-current DAC selects the band. I is taken from stage 0 and Q from stage 2.

```
ref ─┬─► pfd ─► cp ─► loop_filter ─ vctrl ─► ring ─ ph0 ─► out_buffer ─► i_p, i_n
     │    ▲                    ▲                 │ ─ ph2 ─► out_buffer ─► q_p, q_n
     │    │ fb                 │ preset          │ ─ ph1 ─► divider_main ─► fb
     │    └────────────────────┼─────────────────┘ ─ ph3 ─► divider_mode ─► mode
     └─► refdiv ─ clk ─► (pll_ctrl, not built yet)
                         ▲  qd_out ◄─ quad_detector ◄─ i_p, i_n, q_p, q_n
                         └─ dc_i, dc_q ◄─ out_buffer duty comparators
bias ─► filtered currents, vmid and vswing to every analog block
```

HBT and CML blocks run from vcc (2.5 V) and CMOS from vdd (1.2 V). Every analog block is a hand-written SPICE subcircuit in cells/, one block a file, with the reason for each size beside the device. The levels above the leaves (cells/divider_main.sp, cells/divider_mode.sp and the top cells/solidquad.sp) are plain netlists of instances.

Results
-------

The table holds the rows of the specification with the figure that the run named in the last column gave. Every figure in this version comes from the schematic (no block is drawn yet). Rows that are not met, and parts that are not built, stand in signoff/pending with their reasons.

The ring, cell, divider and drift figures come from `make test` (`signoff run signoff/solidquad.toml`) on a clean clone of this version on 2026-12-20, which ended in SIGNOFF OPEN after 2110 s. The model figures come from `signoff sim signoff/solidquad.toml model --corner C` on the same day, because the sign-off run judges a row only when every corner gives a value, and the model bench stops at ss_hot. Rows marked scratch come from runs of benches/loop.py outside signoff, which are not sign-off figures; the sign-off run stops the loop bench at 30 minutes.

| row | figure | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| range_low | ring.fmin_ghz | at most 2.30 GHz | 1.581 | 1.148 | 2.240 | schematic, ring bench |
| range_high | ring.fmax_ghz | at least 2.70 GHz | 3.835 | 2.818 | 5.374 | schematic, ring bench |
| band_overlap | ring.overlap_mhz | at least 1 MHz | 104.4 | 70.7 | 191.3 | schematic, ring bench |
| mode_ratio | cell.gain_ratio | at least 5 | 4.05e5 | 1.70e5 | 7.32e5 | schematic, cell bench |
| divider_high | divider.fmax_ghz | at least 2.70 GHz | 4.5 | 4.5 | 4.5 | schematic, divider bench (top of its ladder) |
| divider_low | divider.fmin_ghz | at most 2.30 GHz | 1.2 | 1.2 | 1.2 | schematic, divider bench (bottom of its ladder) |
| bandwidth | model.bandwidth_mhz | 1.5 to 6 MHz | 5.32 | not measured | 9.54, missed | model, model bench |
| peaking | model.peaking_db | at most 1.5 dB | 0.44 | not measured | 0.91 | model, model bench |
| jitter | model.jitter_ps | at most 5 ps at tt | not built | | | |
| spur | loop.spur_dbc | at most -32 dBc | -51.9 | not run | not run | scratch settling run, behavioural ring |
| power | loop.power_mw | at most 40 mW at tt | 27.7 | | | scratch ten-cycle transistor run, not in lock |
| lock_typical, lock | loop.locked | 1 | 0, missed | not run | not run | scratch settling run: fb leads ref by 19.0 to 22.4 ps against 20 ps |
| model_agreement | loop.model_error_pct | at most 20% | 9.45 | not run | not run | scratch settling run against the model |
| quadrature, duty, selftest | | | not built | | | |
| logic, reset, flow rows | | | not built | | | |
| drift (project row, design review D5) | ring.drift_margin_mhz | at least 0 MHz | -373, missed | -288, missed | -458, missed | schematic, ring bench |

The ring and cell benches still feed the ring from a bench-side Vbe/R bias and load I and Q with 30 fF, and the divider bench feeds its reference pins from ideal currents, because the real bias and out_buffer cells stop those benches' operating points. signoff/pending lists both.

Sign-off
--------

The project needs the sign-off command `signoff` of this machine, and ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT. `signoff run signoff/solidquad.toml` runs every bench of signoff/solidquad.toml at the three locked corners (tt, ss_hot, ff_cold) and judges each figure against the specification's limits in signoff/solidquad.limits.toml, an exact copy of the locked file. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Set-up and use
--------------

Two commands do all the set-up on a fresh machine. Each installs the Python packages it needs (numpy, scipy, matplotlib and pytest, through `pip install -e .[test]`) and fails if ngspice or signoff is missing.

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop at the typical corner, with its lock transient in doc/lock_transient.png and the table of figures (it needs about 44 CPU-minutes and is stopped at 30, so it does not finish yet) |
| `make test` | the tests: pytest on the model and measurement code, then `signoff run signoff/solidquad.toml`, then signoff/pending |

`make plots` remakes the tuning curves (doc/tuning_curves.png). While designing, `signoff sim signoff/solidquad.toml BENCH --corner tt` runs one bench at one corner.

Benches
-------

Every bench is a Python command in benches/ that writes plain ngspice decks from the templates beside it, includes the corner's models and the cells through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and prints its figures as `name = value`.

| bench | blocks | prints |
|---|---|---|
| cell | ring_stage | gain_ratio, dm_loop_gain, cm_loop_gain_peak, fosc_ghz |
| ring | ring with bias and divider loads | fmin_ghz, fmax_ghz, overlap_mhz, kvco_mhz_v, fine_range_pct, band_step_pct, lv_max_v, vce_max_v, ring_ma |
| divider | cml_div2, cml2cmos, tspc_div2 in both chains | fmin_ghz, fmax_ghz, count, mode_count, cm_count_main, cm_count_mode, divider_ma |
| model | every block | bandwidth_mhz, peaking_db and the loop parameters measured at the corner |
| loop | every block | locked, spur_dbc, power_mw, model_error_pct |
| bias | bias | every output current, vmid_v, swing_v, filter corners, start-up |

benches/pump.py and benches/outputs.py are block checks of the pump path and of the output buffers and quadrature detector, run by hand and not yet part of the configuration.

Closed-loop run time
--------------------

The whole transistor loop runs at about 30 ms of CPU a time step of 8 ps at tt (a 30 ns run took 116 s), so the 1.5 us run that the plan calls for would take about 95 CPU-minutes, over the 30 minutes a corner that the specification allows. The loop bench therefore uses the two-run form at every corner: a settling run with the behavioural ring and dividers of models/, fitted at the corner to the ring measurements, and ten reference cycles on transistors alone. The whole deck starts from starting values merged from smaller operating points, because it has no DC solution from scratch (doc/failures/top-operating-point.rst). In scratch runs at tt the two-run form itself took about 44 CPU-minutes (20 for the settling run, 5 for the transistor start-up and 14.5 for the ten cycles), so the sign-off run stops it at 30 minutes and its rows stay in signoff/pending. The whole 1.5 us transistor run is not yet a make target.

Repository
----------

| folder | contents |
|---|---|
| cells/ | analog leaves, the divider chains and the top netlist |
| benches/ | bench commands and their deck templates |
| models/ | behavioural ring and divider for the settling run of the two-run loop form |
| solidquad/ | the phase-domain loop model, the ngspice runner and the measurement code |
| tests/ | pytest tests of the model and measurement code; tests/cases/ holds inputs written here |
| signoff/ | the sign-off configuration, the locked limits and signoff/pending |
| doc/ | the design review table, notes on design failures (doc/failures/) and plots |
