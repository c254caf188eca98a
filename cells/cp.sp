.subckt cp up upb dn dnb cp_en vctrl ibias vcc vdd gnd

* input current and nmos mirror
XMREF nref ibias gnd gnd sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2 ; long channel for matching, pin at 0.7 to 1.1 V from 30 to 80 uA
XMREFC ibias vdd nref gnd sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=6 ; gate at vdd holds nref at the sinks' drain level, and 1 um holds the sinks at vctrl 1.0 V where 0.5 um let their current fall by 0.7 % at 76 uA
XMDN ndn ibias gnd gnd sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2 ; down current, 1:1
XMDNC tail_dn vdd ndn gnd sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=6 ; down cascode
XMNP npref ibias gnd gnd sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2 ; 1:1 into the pmos reference
XMNPC pref vdd npref gnd sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=6
XMNC npc ibias gnd gnd sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; half the input current sets the pmos cascode bias
XMNCC pcas vdd npc gnd sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=3

* pmos mirror, wide-swing cascode
XMPREF pref_s pref vcc vcc sg13_hv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=10 ; low overdrive leaves room for the cascode and switch at vctrl 1.8 V
XMPREFC pref pcas pref_s vcc sg13_hv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4
XMUP up_s pref vcc vcc sg13_hv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=10 ; up current, 1:1
XMUPC tail_up pcas up_s vcc sg13_hv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 ; up cascode
XMPC pcas pcas vcc vcc sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; narrow diode puts pcas below the mirror gate by a saturation voltage
XMPF fref pref vcc vcc sg13_hv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2 ; a fifth of the pump current for the follower
XCPREF pref vcc cap_cmim w=10u l=10u ; 0.15 pF holds the mirror gate while the switches kick tail_up
XCPCAS pcas vcc cap_cmim w=10u l=10u

* shifter cascode bias, two hv thresholds
XMPK ncas pref vcc vcc sg13_hv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; a tenth of the pump current
XMK1 ncas ncas nk1 gnd sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; wide diodes hold ncas at 1.6 to 1.85 V over the corners
XMK2 nk1 nk1 gnd gnd sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCNCAS ncas gnd cap_cmim w=10u l=10u

* dump-node follower
XMFD fref fref gnd gnd sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMFT ftail fref gnd gnd sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=6 ; 1.2 times the pump current, more than a full pump current either way
XMF1 fmir vctrl ftail gnd sg13_hv_nmos w=40u l=1u ad=13.6p as=13.6p pd=80.68u ps=80.68u ; weak inversion keeps ftail above 0.2 V at vctrl 1.0 V
XMF2 dump dump ftail gnd sg13_hv_nmos w=40u l=1u ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMFL1 fmir fmir vcc vcc sg13_hv_pmos w=24u l=1.5u ad=8.16p as=8.16p pd=48.68u ps=48.68u m=2 ; longer devices halve the follower's offset, which moved the pump's balance with vctrl, and two of them lift fmir so the input device keeps its drain voltage at vctrl 1.8 V
XMFL2 dump fmir vcc vcc sg13_hv_pmos w=24u l=1.5u ad=8.16p as=8.16p pd=48.68u ps=48.68u m=2
XCDUMP dump gnd cap_cmim w=14u l=14u ; 0.3 pF holds dump through the steering transients

* steering switches
* Each pair takes one gate from the pulse and the other from its complement, through identical
* drivers, so up and down see the same edges. In both pairs the switch being turned on leads the one
* being turned off: a pair that opens both switches at once parks its current on the tail node and
* hands it to the wrong side.
XMPUV vctrl gu_v tail_up vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; under 0.1 V across it at 50 uA
XMPUD dump gu_d tail_up vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNDV vctrl gd_v tail_dn gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; driven to vcc, so 2 um is enough
XMNDD dump gd_d tail_dn gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* enable
XEN1 cp_enb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XEN2 cp_enb cp_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XENN1 enb_hv cp_en gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; enable to vcc level, outdrives the long pmos with a 1.14 V gate
XENN2 en_hv cp_enb gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XENP1 enb_hv en_hv vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XENP2 en_hv enb_hv vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate drivers
* Four identical non-latching shifters (a current-mirror shifter and two inverters), so every
* switch gate is the same depth from the pfd. Each pulldown is a thin-oxide device under a thick-oxide
* cascode on ncas, so its edge keeps pace with the mirror's at ss_hot as well. A chain whose delay
* approaches the pulse width stretches the width difference, and the charge slope rises with it.
* The enable sits at the foot of each pulldown, where it holds the inner node at ground and no node
* is left to drift between pulses. With the pump off, the two drivers whose output must stay low
* (up dump and down vctrl) also hold their diode node at vcc, because a kick there would otherwise lift
* the output past the off-pulldown and turn a switch on for the length of the kick. The other two carry
* the same pmos, held off, as a load.

* up dump gate, from up
XMudIN d_ud up s1_ud gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; input sets the shifter current, about 50 uA
XMudEN s1_ud cp_en gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; held on while enabled
XMudDI d_ud d_ud vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMudKA d_ud ibias gnd gnd sg13_hv_nmos w=0.65u l=2u ad=0.221p as=0.221p pd=1.98u ps=1.98u ; keeps the diode awake, so d starts every pulse from one level and settles within a cycle of the enable. The mirror above copies it eight times against the pull-down and it scales with ibias, so a larger keep-alive shortens the up window as the pump current rises
XMudDF d_ud gnd gnd gnd sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMudPU d_ud en_hv vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the mirror off with the pump off, small so that its load on d does not slow the enabled edges
XMudMI o_ud d_ud vcc vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pulls o up about as fast as the pull-down below takes it down
XMudPC o_ud ncas c2_ud gnd sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; cascode keeps c2 below 1.05 V
XMudKB c2_ud ibias gnd gnd sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; without this bleed c2 creeps up to 1.48 V between pulses
XMudPD c2_ud upb s2_ud gnd sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; thin oxide, because a thick-oxide pull-down with a 1.14 V gate is ten times weaker at ss_hot
XCudK upb d_ud cap_cmim w=5.5u l=5.5u ; 45 fF from the complement kicks d through its swing on both edges
XMudPE s2_ud cp_en gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMudOF o_ud cp_enb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; with cp_en low, up and down both steer to dump
XMudB1 b_ud o_ud gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMudB2 b_ud o_ud vcc vcc sg13_hv_pmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMudB3 gu_d b_ud gnd gnd sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; pmos gates fall ahead of their rise
XMudB4 gu_d b_ud vcc vcc sg13_hv_pmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* up vctrl gate, from upb
XMuvIN d_uv upb s1_uv gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMuvEN s1_uv cp_en gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMuvDI d_uv d_uv vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMuvKA d_uv ibias gnd gnd sg13_hv_nmos w=0.65u l=2u ad=0.221p as=0.221p pd=1.98u ps=1.98u
XMuvDF d_uv cp_enb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMuvPU d_uv vcc vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; load only
XMuvMI o_uv d_uv vcc vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMuvPC o_uv ncas c2_uv gnd sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMuvKB c2_uv ibias gnd gnd sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMuvPD c2_uv up s2_uv gnd sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCuvK up d_uv cap_cmim w=5.5u l=5.5u
XMuvPE s2_uv cp_en gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMuvOF o_uv gnd gnd gnd sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMuvB1 b_uv o_uv gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMuvB2 b_uv o_uv vcc vcc sg13_hv_pmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMuvB3 gu_v b_uv gnd gnd sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMuvB4 gu_v b_uv vcc vcc sg13_hv_pmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* down vctrl gate, from dn
XMdvIN d_dv dn s1_dv gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdvEN s1_dv cp_en gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdvDI d_dv d_dv vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdvKA d_dv ibias gnd gnd sg13_hv_nmos w=0.65u l=2u ad=0.221p as=0.221p pd=1.98u ps=1.98u
XMdvDF d_dv gnd gnd gnd sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdvPU d_dv en_hv vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdvMI o_dv d_dv vcc vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdvPC o_dv ncas c2_dv gnd sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMdvKB c2_dv ibias gnd gnd sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdvPD c2_dv dnb s2_dv gnd sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCdvK dnb d_dv cap_cmim w=5.5u l=5.5u
XMdvPE s2_dv cp_en gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdvOF o_dv cp_enb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdvB1 b_dv o_dv gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdvB2 b_dv o_dv vcc vcc sg13_hv_pmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMdvB3 gd_v b_dv gnd gnd sg13_hv_nmos w=1.75u l=0.45u ad=0.6p as=0.6p pd=4.18u ps=4.18u ; nmos gates rise ahead of their fall
XMdvB4 gd_v b_dv vcc vcc sg13_hv_pmos w=9.3u l=0.45u ad=3.162p as=3.162p pd=19.28u ps=19.28u ; the down vctrl gate is skewed harder than the dump gate, which sets the in-phase balance, and 9.3 um splits the settled offset between ss_hot and tt

* down dump gate, from dnb
XMddIN d_dd dnb s1_dd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMddEN s1_dd cp_en gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMddDI d_dd d_dd vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMddKA d_dd ibias gnd gnd sg13_hv_nmos w=0.65u l=2u ad=0.221p as=0.221p pd=1.98u ps=1.98u
XMddDF d_dd cp_enb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMddPU d_dd vcc vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMddMI o_dd d_dd vcc vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMddPC o_dd ncas c2_dd gnd sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMddKB c2_dd ibias gnd gnd sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMddPD c2_dd dn s2_dd gnd sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCddK dn d_dd cap_cmim w=5.5u l=5.5u
XMddPE s2_dd cp_en gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMddOF o_dd gnd gnd gnd sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMddB1 b_dd o_dd gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMddB2 b_dd o_dd vcc vcc sg13_hv_pmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMddB3 gd_d b_dd gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMddB4 gd_d b_dd vcc vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* wire loads
XW1 vctrl gnd cparasitic c=15f
XW2 dump gnd cparasitic c=10f
XW3 tail_up gnd cparasitic c=4f
XW4 tail_dn gnd cparasitic c=4f
XW5 pref gnd cparasitic c=8f
XW6 ibias gnd cparasitic c=8f
XW7 gu_v gnd cparasitic c=3f
XW8 gu_d gnd cparasitic c=3f
XW9 gd_v gnd cparasitic c=3f
XW10 gd_d gnd cparasitic c=3f
XW11 o_ud gnd cparasitic c=2f
XW12 o_uv gnd cparasitic c=2f
XW13 o_dv gnd cparasitic c=2f
XW14 o_dd gnd cparasitic c=2f
XW15 ncas gnd cparasitic c=5f
.ends cp
