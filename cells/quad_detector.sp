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
XRLx vcc outx gnd rppd w=2u l=7u ; 1 k, 0.5 V full swing
XRLy vcc outy gnd rppd w=2u l=7u
XCe1 e1 gnd cparasitic c=4f
XCe2 e2 gnd cparasitic c=4f
XCtail tail gnd cparasitic c=4f
XCox outx gnd cparasitic c=5f
XCoy outy gnd cparasitic c=5f

* two-pole average and shift to the preamplifier range
XRax outx ax gnd rhigh w=0.5u l=24u ; 80 k over 40 k, ax near 0.75 V at tt
XRay outy ay gnd rhigh w=0.5u l=24u
XRbx ax gnd gnd rhigh w=0.5u l=12u
XRby ay gnd gnd rhigh w=0.5u l=12u
XC1x ax gnd cap_cmim w=5.8u l=5.8u ; 50 fF, first pole near 0.5 ns
XC1y ay gnd cap_cmim w=5.8u l=5.8u
XR2x ax fx gnd rhigh w=0.5u l=12u ; 40 k, tail near 3 ns with the preamplifier gate and the first pole
XR2y ay fy gnd rhigh w=0.5u l=12u
XC2x fx gnd cap_cmim w=3.2u l=3.2u ; 15 fF plus the preamplifier gate
XC2y fy gnd cap_cmim w=3.2u l=3.2u

* preamplifier
* It runs continuously, so the latch never draws charge from fx and fy. Its outputs
* recover within 1 ns of each evaluation.
XMa1 ny fx atail gnd sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; long channel for a small gate-drain overlap
XMa2 nx fy atail gnd sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XRat atail gnd gnd rppd w=0.5u l=14u ; about 40 uA
XRnx vdd nx gnd rhigh w=0.5u l=6u ; 20 k load, gain near 3
XRny vdd ny gnd rhigh w=0.5u l=6u
XCnx nx gnd cparasitic c=2f
XCny ny gnd cparasitic c=2f

* comparator
* out is high when the ports differ for more than half of each cycle, which
* with swap low means Q lags I by more than 90 degrees.
XMc0 ctail clk gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; fast decision within a few hundred ps
XMc1 cx1 nx ctail gnd sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; preamplifier gain covers the offset, swap cancels the rest
XMc2 cx2 ny ctail gnd sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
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

* output latch
* Equal inverters load ca and cb. A latch gate on each node would load them by the
* stored state and bias the next decision toward the last one.
XIa sa ca vdd gnd sg13g2_inv_1
XIb sb cb vdd gnd sg13g2_inv_1
XLs outb sa out vdd gnd sg13g2_nor2_1 ; holds the decision while the latch resets
XLr out sb outb vdd gnd sg13g2_nor2_1

.ends quad_detector
