.subckt loop_filter vctrl vmid preset vcc vdd gnd

* zero resistor and integrating capacitor
XR vctrl zero gnd rppd w=1u l=170u b=0 ; 44 k at 260 ohm/sq with the contact resistance, the third pole (R with vctrl's 0.7 pF) near 5.3 MHz
XC1A zero gnd cap_cmim w=81.65u l=81.65u ; two 10 pF plates make C1 = 20 pF, the zero at 181 kHz; a larger C1 lowers the loop gain below the zero, where the replica's and the bias's slow noise lies
XC1B zero gnd cap_cmim w=81.65u l=81.65u

* No ripple capacitor of its own: C2 is vctrl's own load, the ring's steering gates (about 0.58 pF), the
* pump's output (0.07 pF), the switch, the resistor's end and the wire, 0.7 to 0.8 pF in all, which the
* model bench measures at every corner. A capacitor here would only lower the third pole.

* preset level shifter
XPI1 preset_b preset vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPI2 preset_b preset gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLA1 la preset gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLA2 ps_lo vdd la gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; cascode at vdd holds the lv pull-down below 0.6 V
XLB1 lb preset_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLB2 ps_hi vdd lb gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP1 ps_lo ps_hi vcc vcc sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XLP2 ps_hi ps_lo vcc vcc sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* preset switch
XSN vctrl ps_hi vmid gnd sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSP vctrl ps_lo vmid vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; carries most of the preset near 1.4 V, where the nmos body effect bites

* wire loads
XW1 vctrl gnd cparasitic c=50f
XW2 zero gnd cparasitic c=20f
XW3 ps_hi gnd cparasitic c=3f
XW4 ps_lo gnd cparasitic c=3f
.ends loop_filter
