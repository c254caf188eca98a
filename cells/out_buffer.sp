.subckt out_buffer inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 clk dc shift_up shift_dn ibias vcc vdd gnd

* bias reference and tail
XQref ibias ibias eref gnd npn13G2 Nx=1 ; 40 uA diode, pin near 1.0 V
XRref eref gnd gnd rppd w=1u l=17u ; 4.4 k, 0.18 V of degeneration
XQtail tail ibias etail gnd npn13G2 Nx=10 ; ten times the reference at equal density
XRtail etail gnd gnd rppd w=10u l=17u ; a tenth of the reference resistor

* preamplifier
XQ1 cp inp tail gnd npn13G2 Nx=1 ; 0.4 mA switched, below peak ft current
XQ2 cn inn tail gnd npn13G2 Nx=1
XRL1 vcc cp gnd rppd w=2u l=9.4u ; 1.25 k, 0.5 V swing at tt and 0.4 V at ss_hot where the current falls
XRL2 vcc cn gnd rppd w=2u l=9.4u
XCpc cp gnd cparasitic c=6f
XCpn cn gnd cparasitic c=6f
XCpt tail gnd cparasitic c=4f

* ac coupling into the cmos domain
XCcp gp cn cap_cmim w=8.2u l=8.2u ; 100 fF against about 12 fF of gate load
XCcn gn cp cap_cmim w=8.2u l=8.2u
XRbp gp ctlp gnd rhigh w=0.5u l=46u ; 150 k against the 50 k self-bias sets the corrector's reach
XRbn gn ctln gnd rhigh w=0.5u l=46u
XRfp gp p1 gnd rhigh w=0.5u l=15u ; 50 k self-bias holds the first stage near its trip point
XRfn gn n1 gnd rhigh w=0.5u l=15u
XCgp gp gnd cparasitic c=3f
XCgn gn gnd cparasitic c=3f

* true chain
XMp1n p1 gp gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.72p as=1.2p pd=4.6u ps=9.2u ; twice the first cut keeps p1 swinging wide at ss_hot, so the corrector's gain moves little over corners
XMp1p p1 gp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.08p as=1.8p pd=6.6u ps=13.2u ; 1.5 ratio puts the trip point near vdd/2
XMp2n p2 p1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.72p as=1.2p pd=4.6u ps=9.2u ; taper of 2, and it also drives the trim
XMp2p p2 p1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.08p as=1.8p pd=6.6u ps=13.2u
XMp3n p3 p2 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.44p as=2.4p pd=8.6u ps=17.2u
XMp3p p3 p2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.16p as=3.6p pd=12.6u ps=25.2u
XMp4n outp p3 gnd gnd sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.16p as=2.88p pd=13.6u ps=20.4u ; about 100 fF of lane load
XMp4p outp p3 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.24p as=4.32p pd=19.6u ps=29.4u
XCp1 p1 gnd cparasitic c=2f
XCp2 p2 gnd cparasitic c=3f
XCp3 p3 gnd cparasitic c=5f

* complement chain
XMn1n n1 gn gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.72p as=1.2p pd=4.6u ps=9.2u
XMn1p n1 gn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.08p as=1.8p pd=6.6u ps=13.2u
XMn2n n2 n1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.72p as=1.2p pd=4.6u ps=9.2u
XMn2p n2 n1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.08p as=1.8p pd=6.6u ps=13.2u
XMn3n n3 n2 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.44p as=2.4p pd=8.6u ps=17.2u
XMn3p n3 n2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.16p as=3.6p pd=12.6u ps=25.2u
XMn4n outn n3 gnd gnd sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.16p as=2.88p pd=13.6u ps=20.4u
XMn4p outn n3 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.24p as=4.32p pd=19.6u ps=29.4u
XCn1 n1 gnd cparasitic c=2f
XCn2 n2 gnd cparasitic c=3f
XCn3 n3 gnd cparasitic c=5f

* delay trim
* The gate sits on the signal and the channel ends on the trim bit, so a high bit
* lets the channel form while p2 is low and adds gate capacitance.
XTp0 trim0 p2 trim0 vdd sg13_lv_pmos w=0.28u l=0.13u m=1 ad=0.084p as=0.084p pd=1.16u ps=1.16u ; 9 um at mid-code, the load the corrector is tuned for
XTp1 trim1 p2 trim1 vdd sg13_lv_pmos w=0.28u l=0.13u m=2 ad=0.084p as=0.084p pd=1.16u ps=1.16u
XTp2 trim2 p2 trim2 vdd sg13_lv_pmos w=0.28u l=0.13u m=4 ad=0.084p as=0.084p pd=1.16u ps=1.16u
XTp3 trim3 p2 trim3 vdd sg13_lv_pmos w=0.28u l=0.13u m=8 ad=0.084p as=0.084p pd=1.16u ps=1.16u
XTp4 trim4 p2 trim4 vdd sg13_lv_pmos w=0.28u l=0.13u m=16 ad=0.084p as=0.084p pd=1.16u ps=1.16u
XTp5 trim5 p2 trim5 vdd sg13_lv_pmos w=0.28u l=0.13u m=32 ad=0.084p as=0.084p pd=1.16u ps=1.16u
XTn0 trim0 n2 trim0 vdd sg13_lv_pmos w=0.28u l=0.13u m=1 ad=0.084p as=0.084p pd=1.16u ps=1.16u
XTn1 trim1 n2 trim1 vdd sg13_lv_pmos w=0.28u l=0.13u m=2 ad=0.084p as=0.084p pd=1.16u ps=1.16u
XTn2 trim2 n2 trim2 vdd sg13_lv_pmos w=0.28u l=0.13u m=4 ad=0.084p as=0.084p pd=1.16u ps=1.16u
XTn3 trim3 n2 trim3 vdd sg13_lv_pmos w=0.28u l=0.13u m=8 ad=0.084p as=0.084p pd=1.16u ps=1.16u
XTn4 trim4 n2 trim4 vdd sg13_lv_pmos w=0.28u l=0.13u m=16 ad=0.084p as=0.084p pd=1.16u ps=1.16u
XTn5 trim5 n2 trim5 vdd sg13_lv_pmos w=0.28u l=0.13u m=32 ad=0.084p as=0.084p pd=1.16u ps=1.16u

* output averages
XRap outp avgp gnd rhigh w=0.5u l=12.5u ; 40 k with 0.25 pF and the preamplifier gates, about 14 ns
XRan outn avgn gnd rhigh w=0.5u l=12.5u
XCap avgp gnd cap_cmim w=13u l=13u
XCan avgn gnd cap_cmim w=13u l=13u

* corrector target and the shifted thresholds
* Each tap is its own divider, so switching one onto thresh leaves the others settled.
* Near-equal rppd lengths keep the contact heads out of the ratios.
XRt1 vdd target gnd rppd w=1u l=314.52u ; 49.4% of vdd, the mean of an output that crosses half at 50%, since its edges differ in shape
XRt2 target gnd gnd rppd w=1u l=307.08u
XRhigh1 vdd high gnd rppd w=1u l=305.54u ; 1.5% of vdd above the target
XRhigh2 high gnd gnd rppd w=1u l=316.76u
XRlow1 vdd low gnd rppd w=1u l=324.22u ; 1.5% of vdd below the target
XRlow2 low gnd gnd rppd w=1u l=298.08u
XCt target gnd cap_cmim w=26u l=26u
XChigh high gnd cap_cmim w=26u l=26u
XClow low gnd cap_cmim w=26u l=26u

* threshold select, low on shift_dn and high otherwise
* The corrector's target carries no switch, so no charge is injected on it when a shift starts.
XSdnb shift_dn_b shift_dn vdd gnd sg13g2_inv_1
XSmid mid shift_up shift_dn vdd gnd sg13g2_nor2_1
XGun high shift_dn_b thresh gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XGup high shift_dn thresh vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XGdn low shift_dn thresh gnd sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XGdp low shift_dn_b thresh vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCth thresh gnd cparasitic c=5f

* bias
* The integrators and control sinks have a line of their own, because a kick on a shared line
* reaches the control voltage through the sinks.
XRnb vdd nbias gnd rhigh w=0.5u l=60u ; about 4 uA
XMnb nbias nbias gnd gnd sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCnbias nbias gnd cap_cmim w=11.6u l=11.6u ; 0.2 pF
XRsb vdd sbias gnd rhigh w=0.5u l=60u
XMsb sbias sbias gnd gnd sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCsbias sbias gnd cap_cmim w=11.6u l=11.6u

* corrector preamplifiers
XMa0 atail nbias gnd gnd sg13_lv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 8 uA
XMa1 pa avgp atail gnd sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 16 um2 for about 1.4 mV of offset, which sets the duty spread
XMa2 pb target atail gnd sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XRa1 vdd pa gnd rhigh w=0.5u l=30.7u ; 100 k, a gain near 8 with its pole near 4 ns
XRa2 vdd pb gnd rhigh w=0.5u l=30.7u
XCpa pa gnd cparasitic c=5f
XCpb pb gnd cparasitic c=5f
XMb0 btail nbias gnd gnd sg13_lv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMb1 na avgn btail gnd sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XMb2 nb target btail gnd sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XRb1 vdd na gnd rhigh w=0.5u l=30.7u
XRb2 vdd nb gnd rhigh w=0.5u l=30.7u
XCna na gnd cparasitic c=5f
XCnb nb gnd cparasitic c=5f

* duty integrators
* The first stage only charges the integrating capacitor, and a second stage drives the
* control resistor, so the DC current it draws costs no offset.
XMtp1 srca sbias gnd gnd sg13_lv_nmos w=2u l=13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 0.6 uA a side, 26 um2 because its mismatch passes the degeneration
XMtp2 srcb sbias gnd gnd sg13_lv_nmos w=2u l=13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XRdp srca srcb gnd rhigh w=0.5u l=36.8u ; 120 k, twice the pair's own 1/gm, since more would multiply the mirror's offset ahead of the preamplifier's gain
XMip1 mirp pb srca gnd sg13_lv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMip2 intp pa srcb gnd sg13_lv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMlp1 mirp mirp vdd vdd sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMlp2 intp mirp vdd vdd sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XRzp intp zerop gnd rhigh w=0.5u l=3.3u ; 11 k zero for phase margin
XCip zerop gnd cap_cmim w=39u l=39u ; 2.25 pF, with the 11 k zero about 85 ns to 0.2% at tt
XMgp ctlp intp vdd vdd sg13_lv_pmos w=6.6u l=1u ad=2p as=2p pd=14u ps=14u ; at 2 uA it matches the mirror diode's gate voltage, which removes the stage's systematic offset
XMsp ctlp sbias gnd gnd sg13_lv_nmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2 uA sink
XCfp ctlp gnd cap_cmim w=3.7u l=3.7u ; 20 fF keeps the clock off the second stage
XMtn1 srcc sbias gnd gnd sg13_lv_nmos w=2u l=13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMtn2 srcd sbias gnd gnd sg13_lv_nmos w=2u l=13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XRdn srcc srcd gnd rhigh w=0.5u l=36.8u
XMin1 mirn nb srcc gnd sg13_lv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMin2 intn na srcd gnd sg13_lv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMln1 mirn mirn vdd vdd sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMln2 intn mirn vdd vdd sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XRzn intn zeron gnd rhigh w=0.5u l=3.3u
XCin zeron gnd cap_cmim w=39u l=39u
XMgn ctln intn vdd vdd sg13_lv_pmos w=6.6u l=1u ad=2p as=2p pd=14u ps=14u
XMsn ctln sbias gnd gnd sg13_lv_nmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XCfn ctln gnd cap_cmim w=3.7u l=3.7u

* comparator preamplifier
* The clocked pair kicks its gates by about 14 fC an edge, so a static pair of its own keeps the
* kick off the averages, and a second RC keeps what passes its gate overlap off avgp.
XRkp avgp avgk gnd rhigh w=0.5u l=12.5u ; 40 k
XCkp avgk gnd cap_cmim w=13u l=13u ; 0.25 pF
XMk0 ktail nbias gnd gnd sg13_lv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 8 uA
XMk1 ka avgk ktail gnd sg13_lv_nmos w=24u l=1.5u ng=4 ad=2.4p as=3.6p pd=26.4u ps=39.6u ; weak inversion keeps the gain at ss_hot, 36 um2 for about 0.9 mV of offset
XMk2 kb thresh ktail gnd sg13_lv_nmos w=24u l=1.5u ng=4 ad=2.4p as=3.6p pd=26.4u ps=39.6u
XRk1 vdd ka gnd rhigh w=0.5u l=30.7u ; 100 k, 0.4 V of drop and a pole near 4 ns
XRk2 vdd kb gnd rhigh w=0.5u l=30.7u
XCka ka gnd cparasitic c=5f
XCkb kb gnd cparasitic c=5f

* comparator clock, running only while a threshold is shifted
XCkn clkb clk vdd gnd sg13g2_inv_1
XCkg clkg clkb mid vdd gnd sg13g2_nor2_1

* duty comparator, high when avgk is above thresh
XMc0 ctail clkg gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMc1 cx1 kb ctail gnd sg13_lv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2 um2, offset divided by the preamplifier's gain
XMc2 cx2 ka ctail gnd sg13_lv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMc3 ca cb cx1 gnd sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; latch, 1 um2 a device, since the clock leaves 6 ns to decide
XMc4 cb ca cx2 gnd sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMc5 ca cb vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMc6 cb ca vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMc7 ca clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; reset
XMc8 cb clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMc9 cx1 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMc10 cx2 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XCca ca gnd cparasitic c=2f
XCcb cb gnd cparasitic c=2f

* decision latch
* Equal inverters load ca and cb. A latch gate on each node loaded them by the stored state and
* gave 0.35% of hysteresis.
XIa sa ca vdd gnd sg13g2_inv_1
XIb sb cb vdd gnd sg13g2_inv_1
XLs dcb sa dc vdd gnd sg13g2_nor2_1
XLr dc sb dcb vdd gnd sg13g2_nor2_1

.ends out_buffer
