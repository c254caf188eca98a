.subckt quad_detector i ib q qb swap clk out ibias vcc vdd gnd
Xaverage i ib q qb swap fx fy ibias vcc vdd gnd quad_detector_average
Xdecide fx fy clk out ibias vcc vdd gnd quad_detector_decide
.ends quad_detector

.subckt quad_detector_average i ib q qb swap fx fy ibias vcc vdd gnd

* swap select
XMsn swapb swap gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static select, minimum size
XMsp swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* port muxes, normal i ib q qb, swapped q qb ib i
XMa0n i swapb pa gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; every input sees one on and one off gate
XMa0p i swap pa vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMa1n q swap pa gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMa1p q swapb pa vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMab0n ib swapb pab gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMab0p ib swap pab vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMab1n qb swap pab gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMab1p qb swapb pab vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMb0n q swapb pb gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMb0p q swap pb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMb1n ib swap pb gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMb1p ib swapb pb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMbb0n qb swapb pbb gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMbb0p qb swap pbb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMbb1n i swap pbb gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMbb1p i swapb pbb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XCpa pa gnd cparasitic c=3f
XCpab pab gnd cparasitic c=3f
XCpb pb gnd cparasitic c=3f
XCpbb pbb gnd cparasitic c=3f

* bias reference, tail and base levels
XQref ibias ibias eref gnd npn13G2 Nx=1 ; 50 uA diode, pin near 1.0 V
XRref eref gnd gnd rppd w=1u l=14u ; 0.18 V degeneration
XQtail tail ibias etail gnd npn13G2 Nx=10 ; ten times the reference at equal density
XRtail etail gnd gnd rppd w=10u l=14u
XRs1 vcc vhi gnd rhigh w=0.5u l=11u ; 10 uA string, vhi at 0.86 vcc and vlo at 0.56 vcc
XRs2 vhi vlo gnd rhigh w=0.5u l=23u
XRs3 vlo gnd gnd rhigh w=0.5u l=43u ; tail keeps 0.3 V at ff_cold
XCvhi vhi gnd cap_cmim w=10u l=10u
XCvlo vlo gnd cap_cmim w=10u l=10u

* level shift into the bases
* Each port is a capacitive divider of about 0.3 so the bases swing 0.36 V. The
* switching quad has twice the base load, so its ports get less shunt capacitance
* to keep all four input loads equal.
XCca ba pa cap_cmim w=3.2u l=3.2u ; 15 fF series
XCcab bab pab cap_cmim w=3.2u l=3.2u
XCcb bb pb cap_cmim w=3.2u l=3.2u
XCcbb bbb pbb cap_cmim w=3.2u l=3.2u
XCsa ba gnd cap_cmim w=4.1u l=4.1u ; 25 fF shunt
XCsab bab gnd cap_cmim w=4.1u l=4.1u
XCsb bb gnd cap_cmim w=4.5u l=4.5u ; 30 fF shunt
XCsbb bbb gnd cap_cmim w=4.5u l=4.5u
XRba ba vhi gnd rhigh w=0.5u l=6u ; 20 k, base time constant under 1 ns
XRbab bab vhi gnd rhigh w=0.5u l=6u
XRbb bb vlo gnd rhigh w=0.5u l=6u
XRbbb bbb vlo gnd rhigh w=0.5u l=6u

* gilbert xor, outy low when the ports differ
XQ1 e1 bb tail gnd npn13G2 Nx=1 ; 0.5 mA fully switched
XQ2 e2 bbb tail gnd npn13G2 Nx=1
XQ3 outx ba e1 gnd npn13G2 Nx=1
XQ4 outy bab e1 gnd npn13G2 Nx=1
XQ5 outy ba e2 gnd npn13G2 Nx=1
XQ6 outx bab e2 gnd npn13G2 Nx=1
XRLx vcc outx gnd rppd w=4u l=14u ; 1 k, 0.5 V full swing, wide for 0.2% matching
XRLy vcc outy gnd rppd w=4u l=14u
XCe1 e1 gnd cparasitic c=4f
XCe2 e2 gnd cparasitic c=4f
XCtail tail gnd cparasitic c=4f
XCox outx gnd cparasitic c=5f
XCoy outy gnd cparasitic c=5f

* two-pole average at the xor level
* The preamplifier's Miller capacitance, about 60 fF a side, is part of the second
* pole. The sections load each other, so their poles come out near 2.3 and 0.9 ns.
XRax outx ax gnd rppd w=1u l=3.5u ; 1 k plus the 1 k load
XRay outy ay gnd rppd w=1u l=3.5u
XC1x ax gnd cap_cmim w=21.6u l=21.6u ; 700 fF
XC1y ay gnd cap_cmim w=21.6u l=21.6u
XR2x ax fx gnd rhigh w=0.5u l=3u ; 10 k
XR2y ay fy gnd rhigh w=0.5u l=3u
XC2x fx gnd cap_cmim w=5.8u l=5.8u ; 50 fF plus the preamplifier bases
XC2y fy gnd cap_cmim w=5.8u l=5.8u

.ends quad_detector_average

.subckt quad_detector_decide fx fy clk out ibias vcc vdd gnd

* preamplifier
* The kit draws each npn13G2's area on its own with 10% sigma whatever Nx, so
* each side is four separate devices to halve the pair's offset.
XQpx1 px fx ptail gnd npn13G2 Nx=1
XQpx2 px fx ptail gnd npn13G2 Nx=1
XQpx3 px fx ptail gnd npn13G2 Nx=1
XQpx4 px fx ptail gnd npn13G2 Nx=1
XQpy1 py fy ptail gnd npn13G2 Nx=1
XQpy2 py fy ptail gnd npn13G2 Nx=1
XQpy3 py fy ptail gnd npn13G2 Nx=1
XQpy4 py fy ptail gnd npn13G2 Nx=1
XQpt ptail ibias ept gnd npn13G2 Nx=1 ; 40 uA
XRpt ept gnd gnd rppd w=1u l=17.5u
XRpx vcc px gnd rppd w=1u l=70u ; 20 k, gain near 15 with 0.1 V forward on the base-collector junction
XRpy vcc py gnd rppd w=1u l=70u
XCpx px gnd cparasitic c=4f
XCpy py gnd cparasitic c=4f
XCpt ptail gnd cparasitic c=4f

* two vbe shift into the latch range
XQfx cfx px hx gnd npn13G2 Nx=1
XQfy cfy py hy gnd npn13G2 Nx=1
XRfx vcc cfx gnd rhigh w=0.5u l=9u ; 30 k keeps the follower under 1.6 V when the preamplifier is fully steered
XRfy vcc cfy gnd rhigh w=0.5u l=9u
XQdx hx hx lx gnd npn13G2 Nx=1
XQdy hy hy ly gnd npn13G2 Nx=1
XRlx lx gnd gnd rhigh w=0.5u l=12u ; 40 k, about 10 uA
XRly ly gnd gnd rhigh w=0.5u l=12u
XClx lx gnd cparasitic c=3f
XCly ly gnd cparasitic c=3f

* clocked latch, pmos input
* ca rises and out goes high when fx is above fy, which with swap low means Q
* lags I by more than 90 degrees.
XIclk clkb clk vdd gnd sg13g2_inv_1
XMt ltail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMl1 dx lx ltail vdd sg13_lv_pmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2 um2 for 1.6 mV sigma
XMl2 dy ly ltail vdd sg13_lv_pmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMl3 ca cb dx vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMl4 cb ca dy vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMl5 ca cb gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMl6 cb ca gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMr1 ca clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; reset
XMr2 cb clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMr3 dx clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMr4 dy clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XCca ca gnd cparasitic c=2f
XCcb cb gnd cparasitic c=2f
XClt ltail gnd cparasitic c=3f

* output latch
* Equal inverters load ca and cb. A latch gate on each node would load them by the
* stored state and bias the next decision toward the last one.
XIa sa ca vdd gnd sg13g2_inv_1
XIb sb cb vdd gnd sg13g2_inv_1
XLs out sa outb vdd gnd sg13g2_nand2_1 ; holds the decision while the latch resets
XLr outb sb out vdd gnd sg13g2_nand2_1

.ends quad_detector_decide
