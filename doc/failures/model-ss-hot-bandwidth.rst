Loop bandwidth and peaking at ss_hot
====================================

The pump current is the ring's copy of its band current (ring_pump_copy on the ring's icp port), so that Icp x Kvco holds over corners while the band current changes. The model testbench (``python3 benches/loop.py model``) takes Icp as the pump's charge slope at the in-lock width, measured with ibias set to the copy that the ring's band DAC gives at the lock band. That copy is printed as icp_copy_ua from benches/loop_copy.sp (bias block, ring_dac and ring_pump_copy, icp held at 1.0 V), and the pump testbench feeds its ibias from the same two subcircuits at the same band.

On the repaired ring and the pump before its cascodes were widened (three times the nmos cascode width), the model meets both rows at tt and ff_cold and misses both at ss_hot. The figures are from the model of block runs on the schematic (``signoff sim signoff/solidquad.toml model --corner C -j 1``, runs build/loop2/model_tt, model_ss_hot and model_ff_cold):

.. list-table::
   :header-rows: 1

   * - corner
     - lock band, vctrl (V)
     - copy (uA)
     - Icp (uA)
     - Kvco at low, lock, high point (MHz/V)
     - bandwidth (MHz)
     - peaking (dB)
   * - tt
     - 20, 1.535
     - 52.7
     - 61.4
     - 148.3, 153.6, 134.0
     - 4.51
     - 0.47
   * - ss_hot
     - 47, 1.415
     - 75.8
     - 176.3
     - 92.2, 90.2, 88.9
     - 7.64
     - 1.61
   * - ff_cold
     - 5, 1.470
     - 37.8
     - 41.7
     - 203.7, 215.6, 213.5
     - 3.51
     - 0.59

The copy does its part. Copy x Kvco at the lock point is 8.09, 6.84 and 8.14 uA GHz/V at tt, ss_hot and ff_cold. The miss comes from the pump's charge slope at ss_hot, 2.3 times its ibias against 1.17 and 1.10 times at tt and ff_cold. The ladder of that run (net charge a cycle against fb delay, vctrl 1.415 V, ibias 75.8 uA) is not a line: -10.5, -7.85, -3.9, -0.22 and +3.31 fC at -40, -20, 0, +20 and +40 ps, so the slope runs from 132 uA on the early side to 200 uA on the late side, and the pump balances with fb about 23 ps late. That pump held its static offset at 50 uA only. The pump now on the branch has wider nmos cascodes so that the down sink stays saturated at 80 uA, and the model has not yet been run on it at ss_hot. With a charge slope of 1.1 to 1.2 times ibias at ss_hot the model would give about the tt bandwidth.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - attempt
     - run
     - result
   * - 1
     - ``signoff sim signoff/solidquad.toml model --corner ss_hot -j 1`` (build/loop2/model_ss_hot), pump before the cascode widening, ibias 75.8 uA from the ring's copy
     - bandwidth 7.64 MHz, peaking 1.61 dB, Icp 176.3 uA, both rows missed
   * - 2
     - ``signoff sim signoff/solidquad.toml model --corner ss_hot -j 1`` (build/main/model_ss), pump with the wider nmos cascodes, ibias 75.8 uA from the ring's copy
     - bandwidth 6.44 MHz (missed), peaking 1.01 dB (met), Icp 139.7 uA
   * - 3
     - ``signoff sim signoff/solidquad.toml model --corner ss_hot -j 1`` (build/pump3/model_ss), pump with cascoded thin-oxide pull-downs in its gate drivers, ibias 75.8 uA from the ring's copy
     - bandwidth 3.65 MHz, peaking 0.43 dB, Icp 76.5 uA, both rows met

After the pump's disable fix (doc/failures/pump-disable-leak.rst), which was not aimed at this row, the model bench at ss_hot gave 6.53 MHz and 1.05 dB with Icp 142.3 uA (``signoff sim signoff/solidquad.toml model --corner ss_hot -j 1``, scratch run build/model_ss2, schematic).

Fix
---

The pump's slope at ss_hot came from its gate drivers, whose thick-oxide pull-downs with a 1.14 V gate left every chain as slow as the pulse, so the up vctrl switch's window grew 1.9 times as fast as the width at the pfd.
The pull-downs are now thin-oxide devices under a thick-oxide cascode (doc/failures/pump-static-offset.rst, section Gate drivers at the corners' copy currents).
The slope at the in-lock width is then 1.01 times the copy at ss_hot (attempt 3), so the bandwidth at ss_hot lies near that at tt.
At ff_cold the same pump gives 4.49 MHz and 0.52 dB with Icp 49.3 uA on a copy of 37.8 uA (``signoff sim signoff/solidquad.toml model --corner ff_cold -j 1``, run build/pump3/model_ff, schematic).
Both model runs were made with a 10.5 um pmos on the pump's down vctrl gate, which the kept pump has at 9.5 um. That width moves the pump's slope at ss_hot by less than 1 uA (pump testbench, runs set5_ss and k1_ss), and the model was not run again on it.
The model at tt was not run on the new pump.

Loop testbench at ss_hot
------------------------

On the kept pump the loop testbench at ss_hot (``signoff sim signoff/solidquad.toml loop --corner ss_hot -j 1``, run build/pump3/loop_ss, schematic) gives the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - before the gate-driver fix (run build/loop_ss2)
   * - model_error_pct
     - 6.36 %
     - 24.6 %
   * - settling run, ref-to-fb over the last 64 cycles
     - -6.4 to -2.6 ps
     - 19.5 to 21.5 ps
   * - spur_dbc
     - -75.5 dBc
     - -92.4 dBc
   * - icp_ua (model), bandwidth_mhz, peaking_db
     - 77.3 uA, 3.83 MHz, 0.43 dB
     - 142.3 uA, 6.53 MHz, 1.05 dB
   * - count_ok, correction_ok, locked
     - 1, 0, 0
     - 1, 1, 0
   * - power_mw
     - 26.4 mW
     - 26.1 mW

The settling run now holds fb well inside the 20 ps window, and model_agreement is met.
locked is still 0, because the ten-cycle runs of the whole transistor deck fail correction_ok.
In both of those runs fb falls behind by about 5 ps a cycle on top of the correction (ref-to-fb from -29.9 to +39.6 ps and from +29.3 to +66.5 ps), as it did before the fix (-29.7 to +59.2 ps and +29.1 to +65.8 ps in run build/loop_ss2).
The net charge of the run that starts with fb 30 ps ahead was -12.07 fC before and is +3.25 fC now, against -23.2 fC from the offset alone.
The pump's slope fell from 142 to 77 uA, so the charge of that drift now outweighs the charge of the offset, although the difference between the two runs (-35.4 fC) still has the correcting sign.
The drift and the correction check belong to the loop testbench and its whole-deck lock point.
