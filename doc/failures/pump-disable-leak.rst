Disabled pump takes charge off vctrl
====================================

With cp_en low the pump must hold vctrl, because the loop testbench finds the whole deck's lock point from short runs with the pump disabled. In those runs vctrl fell by 58 mV in 28 ns at tt and by 169 to 188 mV at ss_hot (``signoff sim signoff/solidquad.toml loop --corner C -j 1``, runs build/loop2/loop_tt4 and loop_ss_hot3, schematic), and the settling run's first run with the pump off lost about 25 mV at tt and 90 mV at ss_hot. Every pfd cycle takes a little charge off vctrl, never puts any on.

Cause
-----

In the down vctrl gate driver the enable held the driver's output o_dv low through a single 0.5/0.45 um thick-oxide pull-down (XMdvOF), while the driver's input stage was disabled at its foot.
The pfd still produces dn and dnb pulses while the pump is disabled, and each falling edge of dnb kicks the driver's diode node d_dv down through its 30 fF kick capacitor (XCdvK).
The 3 um pmos mirror (XMdvMI) then outdrove the small pull-down, o_dv rose for a moment, gd_v followed, and the down switch on vctrl conducted for the length of the kick.
The up vctrl driver was safe, because its enable pulls its diode node low (XMuvDF), so its mirror holds the output high.
The up dump driver has the same form as the down vctrl driver and could drop the dump switch for a moment in the same way.

The pump testbench now has a case with cp_en low for the whole run, the filter released after two idle cycles and the pfd running through the ladder, and prints off_charge_fc, the mean charge a cycle into vctrl at the worse end of vctrl.
On the old cp it gave -15.26 fC a cycle at vctrl 1.0 V and -15.20 fC at 1.8 V, and vctrl fell by 93 and 101 mV over the ladder (``signoff sim signoff/solidquad.toml pump --corner tt -j 1``, scratch run build/oldcp_tt, schematic), which confirmed the cause.

Fix
---

A cross-coupled shifter brings cp_en to the vcc level (en_hv, enb_hv).
With the pump off, a 1/0.45 um pmos (XMudPU, XMdvPU) holds the diode node of the up dump and down vctrl drivers at vcc, so the mirror stays off through a kick.
The up vctrl and down dump drivers carry the same pmos with its gate at vcc, so all four drivers keep equal loads.

Two other forms held vctrl as well but moved the pump's balance.
A series pmos in each mirror's supply slowed the mirror edge, which turns the down switch on and the up switch off, and so added net up charge.
A 2 um pull-up with 1.5 um off-pulldowns loaded the drivers' inner nodes enough to raise the charge slope at ss_hot from 1.8 to 2.2 times the pump current, which pushed the model's peaking there past 1.5 dB (1.516 dB, ``signoff sim signoff/solidquad.toml model --corner ss_hot -j 1``, scratch run build/model_ss1).

.. list-table:: Pump testbench, schematic, ``signoff sim signoff/solidquad.toml pump --corner C -j 1``, scratch runs under build/
   :header-rows: 1

   * - cp
     - corner, run
     - off_charge_fc
     - offset_low_ps, offset_high_ps
     - slope_low_ua, slope_high_ua
   * - before
     - tt, oldcp_tt
     - 15.26
     - 3.82, 3.02
     - 63.1, 59.3
   * - series pmos 6 um
     - tt, pumpfix_tt
     - 0.020
     - 7.13, 11.53
     - 63.3, 55.0
   * - series pmos 24 um
     - tt, pumpfix2_tt
     - 0.020
     - 3.66, 5.00
     - 63.0, 57.5
   * - pull-up 2 um, off-pulldowns 1.5 um
     - tt, pullup_tt
     - 0.020
     - 1.05, 1.82
     - 65.0, 60.0
   * - pull-up 2 um, off-pulldowns 1.5 um
     - ss_hot, pump_ss
     - 0.020
     - -17.53, -36.67
     - 166.3, 158.3
   * - pull-up 2 um, off-pulldowns 1.5 um
     - ff_cold, pump_ff
     - 0.020
     - 0.39, 48.59
     - 46.1, 38.7
   * - pull-up 1 um, off-pulldowns 0.5 um (kept)
     - tt, pu1_tt
     - 0.020
     - 3.15, 3.00
     - 63.1, 58.8
   * - pull-up 1 um, off-pulldowns 0.5 um (kept)
     - ss_hot, pu1_ss
     - 0.020
     - -8.84, -30.86
     - 139.8, 131.9

The pump's offset at ss_hot and ff_cold and its charge slope at ss_hot are those of the pump before the fix within a few picoseconds and microamperes, and stay with the static_offset row.
The project's off_charge row holds the charge with the pump off at 0.5 fC a cycle, the charge of a 10 ps pulse at 50 uA.
With the fix the loop testbench's settling run at tt agrees with the model within 9.5% (model_error_pct, against 36.1% before; ``signoff sim signoff/solidquad.toml loop --corner tt -j 1``, scratch run build/loop_tt1 on the 2 um pull-up), because its pump no longer loses charge while it is disabled before the settling step.
