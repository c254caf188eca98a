Disabled pump takes charge off vctrl
====================================

With cp_en low the pump must hold vctrl, because the loop testbench finds the whole deck's lock point from short runs with the pump disabled. In those runs vctrl fell by 58 mV in 28 ns at tt and by 169 to 188 mV at ss_hot (``signoff sim signoff/solidquad.toml loop --corner C -j 1``, runs build/loop2/loop_tt4 and loop_ss_hot3, schematic), and the settling run's first run with the pump off lost about 25 mV at tt and 90 mV at ss_hot. Every pfd cycle takes a little charge off vctrl, never puts any on.

Cause
-----

Read from cells/cp.sp, not yet confirmed by a simulation of the pump alone. In the down vctrl gate driver the enable holds the driver's output o_dv low through a single 0.5/0.45 um thick-oxide pull-down (XMdvOF), while the driver's input stage is disabled at its foot. The pfd still produces dn and dnb pulses while the pump is disabled, and each falling edge of dnb kicks the driver's diode node d_dv down through its 30 fF kick capacitor (XCdvK). The 3 um pmos mirror (XMdvMI) then outdrives the small pull-down, o_dv rises for a moment, gd_v follows, and the down switch on vctrl conducts for the length of the kick. The up vctrl driver is safe, because its enable pulls its diode node low (XMuvDF), so its mirror holds the output high, and that output has no pull-down path while disabled. The two dump drivers steer their currents to the dump node as intended.

Fix
---

Not made yet. The down vctrl driver's disable must hold its diode node high (a pull-up from vcc through a level-shifted enable) or hold gd_v low after the last inverter, and the same device must sit on the other three drivers so that the four paths keep equal loads and the static offset does not move. The pump testbench then needs a case with cp_en low and the pfd running, which prints the charge a cycle taken from vctrl.
