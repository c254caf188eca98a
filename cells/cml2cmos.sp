.subckt cml2cmos inp inn out en ibias vcc vdd gnd

* enable
XMei1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 ; small inverter, drives two gates
XMei2 enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XMls1 gate en gnd gnd sg13_hv_nmos w=2u l=0.45u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 ; must overpower XMls3 at 1.14 V
XMls2 gateb enb gnd gnd sg13_hv_nmos w=2u l=0.45u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMls3 gate gateb vcc vcc sg13_hv_pmos w=0.5u l=1u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 ; weak long pmos so XMls1 wins
XMls4 gateb gate vcc vcc sg13_hv_pmos w=0.5u l=1u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06

* bias
XMref ibias ibias sref gnd sg13_lv_nmos w=0.7u l=1u ad=2.38e-13 as=2.38e-13 pd=2.08e-06 ps=2.08e-06 ; 30 uA diode
XRref sref gnd gnd rppd w=0.5u l=5.6u ; 3 k lifts the pin 0.09 V clear of 0.7 V at ss_hot

* level shift
XQfp vcc inp ap gnd npn13G2 Nx=1
XQfn vcc inn an gnd npn13G2 Nx=1
XMpp mp gate ap ap sg13_hv_pmos w=4u l=0.45u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 ; opens the follower path when disabled so that bp can fall to ground
XMpn mn gate an an sg13_hv_pmos w=4u l=0.45u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 ; same as XMpp
XRlp mp bp gnd rppd w=0.5u l=11u ; 5.8 k, 0.43 V at 75 uA
XRln mn bn gnd rppd w=0.5u l=11u
XCup mp bp cap_cmim w=6u l=6u ; speed-up across the shift resistor
XCun mn bn cap_cmim w=6u l=6u
XMsp bp ibias sp gnd sg13_lv_nmos w=1.75u l=1u ad=5.95e-13 as=5.95e-13 pd=4.18e-06 ps=4.18e-06 ; x2.5
XMsn bn ibias sn gnd sg13_lv_nmos w=1.75u l=1u ad=5.95e-13 as=5.95e-13 pd=4.18e-06 ps=4.18e-06
XMesp sp en dsp gnd sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 ; switch sized for 20 mV at 75 uA
XRsp dsp gnd gnd rppd w=0.5u l=2.2u ; 1.2 k
XMesn sn en dsn gnd sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XRsn dsn gnd gnd rppd w=0.5u l=2.2u
XMdp bp enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 ; holds bp low while disabled
XMdn bn enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06

* comparator with hysteresis
XM1 da bp tail gnd sg13_lv_nmos w=8u l=0.13u ad=2.72e-12 as=2.72e-12 pd=1.67e-05 ps=1.67e-05 ; wide for tail headroom
XM2 db bn tail gnd sg13_lv_nmos w=8u l=0.13u ad=2.72e-12 as=2.72e-12 pd=1.67e-05 ps=1.67e-05
XMt tail ibias st gnd sg13_lv_nmos w=3.5u l=1u ad=1.19e-12 as=1.19e-12 pd=7.68e-06 ps=7.68e-06 ; x5
XMet st en dt gnd sg13_lv_nmos w=4u l=0.13u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 ; switch sized for 20 mV at 0.15 mA
XRt dt gnd gnd rppd w=1u l=2.2u ; 600 ohm
XM3 da da vdd vdd sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 ; diode load sets the comparator gain
XM4 db db vdd vdd sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XM5 da db vdd vdd sg13_lv_pmos w=2.6u l=0.13u ad=8.84e-13 as=8.84e-13 pd=5.88e-06 ps=5.88e-06 ; 1.3 times the diode sets the hysteresis
XM6 db da vdd vdd sg13_lv_pmos w=2.6u l=0.13u ad=8.84e-13 as=8.84e-13 pd=5.88e-06 ps=5.88e-06

* single-ended output
XM7 dc da vdd vdd sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 ; output mirror 1:1 with the diode
XM8 dout db vdd vdd sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XM9 dc dc gnd gnd sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 ; nmos mirror for the single-ended output
XM10 dout dc gnd gnd sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMdo dout enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 ; holds dout low while disabled
XMi1 y1 dout vdd vdd sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 ; restores the mirror output to full swing
XMi2 y1 dout gnd gnd sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMg1 y2 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 ; nand with en forces out low when disabled
XMg2 y2 en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMg3 y2 y1 sg gnd sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMg4 sg en gnd gnd sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMo1 out y2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 ; drives the tspc clock and 5 fF of wire
XMo2 out y2 gnd gnd sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06

* wire loads
XCwap ap gnd cparasitic c=3f
XCwan an gnd cparasitic c=3f
XCwbp bp gnd cparasitic c=4f
XCwbn bn gnd cparasitic c=4f
XCwda da gnd cparasitic c=3f
XCwdb db gnd cparasitic c=3f
XCwdc dc gnd cparasitic c=2f
XCwdout dout gnd cparasitic c=2f
XCwy1 y1 gnd cparasitic c=2f
XCwy2 y2 gnd cparasitic c=2f
XCwgate gate gnd cparasitic c=3f

.ends cml2cmos
