.subckt tspc_div2 clk q qb vdd gnd

* precharge stage, d is the fed-back qn
XMp1 s1 qn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 ; twice the nmos width for even edges
XMp2 n1 clk s1 vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMn1 n1 qn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 ; minimum width keeps the qn load small

* evaluate stage
XMp3 n2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 ; precharges n2 within a half period at 1.1 GHz
XMn2 n2 n1 s2 gnd sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 ; stacked pair at 1 um discharges n2 as fast as XMp3 charges it
XMn3 s2 clk gnd gnd sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06

* output stage
XMp4 qn n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 ; 1 um drives qn, the d input and the buffer
XMn4 qn clk s3 gnd sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMn5 s3 n2 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06

* buffers
XMq1 q qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 ; drives the next flop clock and 5 fF of wire
XMq2 q qn gnd gnd sg13_lv_nmos w=0.75u l=0.13u ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06
XMb1 qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 ; qb is lightly loaded
XMb2 qb q gnd gnd sg13_lv_nmos w=0.75u l=0.13u ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06

* wire loads
XCwn1 n1 gnd cparasitic c=1f
XCwn2 n2 gnd cparasitic c=1f
XCwqn qn gnd cparasitic c=2f
XCwq q gnd cparasitic c=2f
XCwqb qb gnd cparasitic c=1f

.ends tspc_div2
