.subckt cp up upb dn dnb cp_en vctrl ibias vcc vdd gnd

* bias mirrors
XMREF nref ibias gnd gnd sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2 ; long channel for matching, pin at 1.0 V
XMREFC ibias vdd nref gnd sg13_hv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u m=2 ; gate at vdd holds nref at the sinks' drain level
XMDN ndn ibias gnd gnd sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2 ; down current, 1:1
XMDNC tail_dn vdd ndn gnd sg13_hv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u m=2 ; cascode keeps the down current flat over vctrl
XMNP npref ibias gnd gnd sg13_hv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 25 uA into the pmos reference
XMNPC pref vdd npref gnd sg13_hv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMPREF pref pref vcc vcc sg13_hv_pmos w=5u l=2u ad=1.7p as=1.7p pd=10.68u ps=10.68u m=5 ; 5 uA a unit, 0.25 V overdrive
XMUP tail_up pref vcc vcc sg13_hv_pmos w=5u l=2u ad=1.7p as=1.7p pd=10.68u ps=10.68u m=10 ; up current, 50 uA, with 0.5 V headroom at vctrl 1.8 V and ss_hot
XMPS lsgate pref vcc vcc sg13_hv_pmos w=5u l=2u ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 5 uA into the shifter cascode bias
XMS1 lsgate lsgate lsmid gnd sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; two hv thresholds, about 1.7 V
XMS2 lsmid lsmid gnd gnd sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCS lsgate gnd cap_cmim w=10u l=10u ; 0.15 pF keeps lsgate quiet while the shifters switch
XMPF fref pref vcc vcc sg13_hv_pmos w=5u l=2u ad=1.7p as=1.7p pd=10.68u ps=10.68u m=2 ; 10 uA for the follower

* dump-node follower
XMFD fref fref gnd gnd sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMFT ftail fref gnd gnd sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=6 ; 60 uA, more than a full pump current either way
XMF1 fmir vctrl ftail gnd sg13_hv_nmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u ; weak inversion keeps ftail above 0.2 V at vctrl 1.0 V
XMF2 dump dump ftail gnd sg13_hv_nmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMFL1 fmir fmir vcc vcc sg13_hv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; passes the 60 uA tail with vcc at 2.375 V
XMFL2 dump fmir vcc vcc sg13_hv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XCDUMP dump gnd cap_cmim w=14u l=14u ; 0.3 pF holds dump through the steering transients

* steering switches
XMPUV vctrl gu_v tail_up vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; under 0.3 V across it at 50 uA
XMPUD dump gu_d tail_up vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNDV vctrl gd_v tail_dn gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; driven to vcc, so 2 um is enough
XMNDD dump gd_d tail_dn gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* enable
XEN1 cp_enb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XEN2 cp_enb cp_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* up level shifter and drivers
* The dump switch gate follows the vctrl switch gate through one inverter, so only the fast falling edge
* of each shifter output times the pulse and the slow latched edge never reaches a switch.
XUA1 ua_low up ua_en gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 4 um so the cascode, not the input, limits the pull-down
XUA2 ua_en cp_en gnd gnd sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; twice the input width because it is in series
XUA3 ls_upb lsgate ua_low gnd sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; lsgate leaves the lv drain at about 1.0 V and gives a strong pull-down
XUB1 ub_low upb gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XUB2 ub_low cp_enb gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XUB3 ls_up lsgate ub_low gnd sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XUP1 ls_upb ls_up vcc vcc sg13_hv_pmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; weak enough for the pull-down to win within 100 ps
XUP2 ls_up ls_upb vcc vcc sg13_hv_pmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XUI1 gu_v1 ls_upb gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XUI2 gu_v1 ls_upb vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XUI3 gu_v gu_v1 gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XUI4 gu_v gu_v1 vcc vcc sg13_hv_pmos w=2.5u l=0.45u ad=0.85p as=0.85p pd=5.68u ps=5.68u ; wider pmos so up turns off as fast as down
XUI5 gu_d gu_v gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XUI6 gu_d gu_v vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* down level shifter and drivers
XDA1 da_low dn da_en gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDA2 da_en cp_en gnd gnd sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XDA3 ls_dnb lsgate da_low gnd sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XDB1 db_low dnb gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDB2 db_low cp_enb gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDB3 ls_dn lsgate db_low gnd sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XDP1 ls_dnb ls_dn vcc vcc sg13_hv_pmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XDP2 ls_dn ls_dnb vcc vcc sg13_hv_pmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XDI1 gd_v ls_dnb gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDI2 gd_v ls_dnb vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDI3 gd_d gd_v gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDI4 gd_d gd_v vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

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
.ends cp
