Locked band does not hold 2.5 GHz from -40 to 125 C
===================================================

The ring testbench prints drift_margin_mhz. At the corner's process and supply, the band that lock_point() chooses at -40 C is run at 125 C, and the band chosen at 125 C is run at -40 C. The figure is the smaller distance of 2.5 GHz inside either band's range over vctrl 1.0 to 1.8 V, negative when outside. It is not a locked row.

The temperature of these runs is set by a second ``.temp`` line after the header. A diode-connected npn13G2 at 10 uA gave 0.810 V with ``.temp -40`` and 0.615 V with ``.temp 125`` behind the ss_hot header, so the later line takes effect. ``.options temp=`` does not override the header's ``.temp``.

==========  ====================  =============================  ====================  =============================  ================
Corner      band locked at -40 C  its range at 125 C (GHz)       band locked at 125 C  its range at -40 C (GHz)       drift_margin_mhz
==========  ====================  =============================  ====================  =============================  ================
tt          18                    2.034 to 2.174                 31                    2.873 to 3.096                 -373.02
ss_hot      37                    2.115 to 2.214                 51                    2.789 to 2.967                 -288.49
ff_cold     3                     1.970 to 2.138                 14                    2.958 to 3.236                 -457.74
==========  ====================  =============================  ====================  =============================  ================

Command: ``signoff sim signoff/solidquad.toml ring --corner C``, schematic.

At a fixed band and control voltage the frequency falls by about 16 % from -40 to 125 C, while the fine range is 3.4 to 5.7 %.
The stand-in bias keeps I/vswing flat over temperature (both follow the same Vbe over rppd), so the drift comes from the devices of the ring.
A chip that locks at one end of the range and drifts to the other therefore leaves the control range. Holding one band would need either a fine range above 20 %, or a ring temperature coefficient about four times smaller (for example a swing reference that rises with temperature), or a controller that steps the band while the loop stays locked.

Attempt 2
---------

The tail current and the swing now both come from the bias block's PTAT core, and the stages switch further (swing_ratio 0.71 to 0.82, see ring-stage-swing.rst).
A swing resistor with 7% of rhigh overcompensated: at tt a fixed code ran about 4% faster at 125 C than at -40 C, and drift_margin_mhz was -63 (run build/osc/run_tt1, ring testbench, schematic).
With the swing resistor all in rppd, the frequency at a fixed code moves by less than 1% over temperature, because the devices now add about what rppd's coefficient takes away.

Results are in the table of ring-steering-pair.rst (drift_margin_mhz).

Attempt 3
---------

With the swing resistor all in rppd, drift_margin_mhz was 18.2 at tt and -29.7 at ss_hot (runs build/osc/final_tt and final_ss of that design): at the ss process a fixed code ran 2.7% slower at 125 C than at -40 C.
About 4% of the swing resistor was then put in rhigh, and the steering sinks were made lighter (see ring-steering-pair.rst).

.. list-table::
   :header-rows: 1

   * - corner
     - bands kept at -40 C
     - their range at 125 C (GHz)
     - band kept at 125 C
     - its range at -40 C (GHz)
     - drift_margin_mhz
   * - tt
     - 23
     - 2.4763 to 2.5526
     - 23
     - 2.4503 to 2.5748
     - 23.73
   * - ss_hot
     - 46
     - 2.4268 to 2.4930
     - 48
     - 2.5064 to 2.6166
     - -6.95
   * - ff_cold
     - 5 or 6
     - 2.3886 to 2.4736 (band 5), 2.4420 to 2.5285 (band 6)
     - 6
     - 2.4669 to 2.6056
     - -26.41

Command: ``signoff sim signoff/solidquad.toml ring --corner C -j 1 --out build/ringbench/final_C``, schematic with estimated wire.

At ff_cold band 5 runs 2.4713 GHz and band 6 runs 2.5269 GHz at vmid and -40 C, 1.15% below and 1.08% above 2.5 GHz, so band search can keep band 5, which then reaches only 2.4736 GHz at 125 C. With band 6 the margin would be 28.5 MHz. With the 30 fF estimates and the bias cell solved alone, band 5 reached 2.4935 GHz at 125 C (attempt 3), so the real loads cost about 0.8% at the hot end of ff_cold. The step to a larger rhigh share in the swing resistor (about 5%) stands, and its size must now cover 27 MHz at ff_cold.

Attempt 4
---------

The clean-clone CI run of 2026-12-21 gave +27.3 MHz at tt, -13.0 MHz at ss_hot and +20.7 MHz at ff_cold with the ring above. At ss_hot a fixed code ran 2.46% faster at -40 C than at 125 C (band 48 at vmid, run build/ringcross/r2 of ring-range-margin.rst), as much as the whole fine range (2.29%), so only a kept band lying close to 2.5 GHz could hold there.

The rhigh share of the swing resistor was raised by about 1.6 points: XR7 from 1 to 1.35 um and XR6 from 112 to 110.1 um, which keeps the resistor's value at 27 C. The ring carries the top-leg change of ring-range-margin.rst.

========================  ==================  ==================  ==================
Figure                    tt (d4_tt)          ss_hot (d4)         ff_cold (d4_ff_cold)
========================  ==================  ==================  ==================
band kept at -40 C        23                  46                  6
its top at 125 C (GHz)    2.5505              2.5020              2.5312
band kept at 125 C        23                  47                  6
its range at -40 C (GHz)  2.4396 to 2.5568    2.4837 to 2.5882    2.4628 to 2.5931
drift_margin_mhz          22.39               1.98                31.23
fmax_ghz                  4.0419              2.844               5.3185
fmin_ghz                  1.5915              1.2079              2.1361
swing_ratio               0.7461              0.7063              0.7618
tail_min_v                0.3717              0.3033              0.3991
lv_max_v                  1.2448              1.1923              1.3004
========================  ==================  ==================  ==================

Command: ``signoff sim signoff/solidquad.toml ring --corner C -j 1 --out build/ringcross/RUN``, schematic with estimated wire.

At ss_hot band 48 now runs 2.5622 GHz at -40 C and 2.5128 GHz at 125 C, a drift of 1.97% against 2.46% before, and band search at -40 C keeps band 46 (0.34% high), which reaches 2.5020 GHz at 125 C.

drift_margin_mhz is now met at all three corners, and the range margins (5.33% at ss_hot, 7.13% at ff_cold), swing_ratio, tail_min_v and lv_max_v still hold. The cell bench gave gain_ratio 4250 at tt, 3503 at ss_hot and 5838 at ff_cold (build/ringcross/c4_C). The change is kept.

ss_hot's margin of 2 MHz rests on band search keeping band 46 at -40 C, 0.34% above 2.5 GHz against 0.75% below for band 45, so a shift of about 0.2% at those bands would bring back a miss. The crossing corners have not been run with this bias.
