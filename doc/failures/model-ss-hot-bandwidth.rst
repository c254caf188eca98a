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

After the pump's disable fix (doc/failures/pump-disable-leak.rst), which was not aimed at this row, the model bench at ss_hot gave 6.53 MHz and 1.05 dB with Icp 142.3 uA (``signoff sim signoff/solidquad.toml model --corner ss_hot -j 1``, scratch run build/model_ss2, schematic).
