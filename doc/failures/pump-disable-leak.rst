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
With the pump off, a 2/0.45 um pmos (XMudPU, XMdvPU) holds the diode node of the up dump and down vctrl drivers at vcc, so the mirror stays off through a kick, and every off-pulldown is 1.5 um wide.
The up vctrl and down dump drivers carry the same pmos with its gate at vcc, so all four drivers keep equal loads.
A first try gated each mirror's supply through a series pmos instead.
It held vctrl as well, but it slowed the mirror edge, which turns the down switch on and the up switch off, and so added net up charge (offset 11.5 ps at 1.8 V with a 6 um pmos, 5.0 ps with 24 um, against 3.8 ps before).

.. list-table:: Pump testbench at tt, schematic, scratch runs under build/
   :header-rows: 1

   * - cp
     - run
     - off_charge_fc
     - offset_low_ps, offset_high_ps
     - slope_low_ua, slope_high_ua
   * - before
     - oldcp_tt
     - 15.26
     - 3.82, 3.02
     - 63.1, 59.3
   * - series pmos 6 um
     - pumpfix_tt
     - 0.020
     - 7.13, 11.53
     - 63.3, 55.0
   * - series pmos 24 um
     - pumpfix2_tt
     - 0.020
     - 3.66, 5.00
     - 63.0, 57.5
   * - diode pull-up (kept)
     - pullup_tt
     - 0.020
     - 1.05, 1.82
     - 65.0, 60.0

The project's off_charge row holds the charge with the pump off at 0.5 fC a cycle, the charge of a 10 ps pulse at 50 uA.
