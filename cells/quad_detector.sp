.subckt quad_detector i ib q qb swap clk out ibias vcc vdd gnd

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
XRba ba vhi gnd rhigh w=0.5u l=34u ; 100 k, high-pass near 40 MHz
XRbab bab vhi gnd rhigh w=0.5u l=34u
XRbb bb vlo gnd rhigh w=0.5u l=34u
XRbbb bbb vlo gnd rhigh w=0.5u l=34u

* gilbert xor, outy low when the ports differ
XQ1 e1 bb tail gnd npn13G2 Nx=1 ; 0.5 mA fully switched
XQ2 e2 bbb tail gnd npn13G2 Nx=1
XQ3 outx ba e1 gnd npn13G2 Nx=1
XQ4 outy bab e1 gnd npn13G2 Nx=1
XQ5 outy ba e2 gnd npn13G2 Nx=1
XQ6 outx bab e2 gnd npn13G2 Nx=1
XRLx vcc outx gnd rppd w=2u l=7u ; 1 k, 0.5 V full swing
XRLy vcc outy gnd rppd w=2u l=7u
XCe1 e1 gnd cparasitic c=4f
XCe2 e2 gnd cparasitic c=4f
XCtail tail gnd cparasitic c=4f
XCox outx gnd cparasitic c=5f
XCoy outy gnd cparasitic c=5f

* average and shift to the comparator range
XRfx outx fx gnd rhigh w=0.5u l=46u ; 150 k over 50 k with 0.25 pF, 10 ns
XRfy outy fy gnd rhigh w=0.5u l=46u
XRgx fx gnd gnd rhigh w=0.5u l=15u
XRgy fy gnd gnd rhigh w=0.5u l=15u
XCfx fx gnd cap_cmim w=12.9u l=12.9u
XCfy fy gnd cap_cmim w=12.9u l=12.9u

* comparator
* out is high when the ports differ for more than half of each cycle, which
* with swap low means Q lags I by more than 90 degrees.
XMc0 ctail clk gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; fast decision within a few hundred ps
XMc1 cx1 fx ctail gnd sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.72p as=1.2p pd=4.6u ps=9.2u ; wide pair for offset, swap cancels the rest
XMc2 cx2 fy ctail gnd sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.72p as=1.2p pd=4.6u ps=9.2u
XMc3 ca cb cx1 gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; latch
XMc4 cb ca cx2 gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMc5 ca cb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMc6 cb ca vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMc7 ca clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; reset
XMc8 cb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMc9 cx1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMc10 cx2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XCpca ca gnd cparasitic c=2f
XCpcb cb gnd cparasitic c=2f
XLs out outb ca vdd gnd sg13g2_nand2_1 ; holds the decision while the latch resets
XLr outb out cb vdd gnd sg13g2_nand2_1

.ends quad_detector
