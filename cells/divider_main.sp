.subckt divider_main ph1p ph1n fb iref_main0 iref_main1 iref_main2 vcc vdd gnd

Xhalf ph1p ph1n d2p d2n iref_main0 vcc gnd cml_div2
Xquarter d2p d2n d4p d4n iref_main1 vcc gnd cml_div2
Xconvert d4p d4n d4 vdd iref_main2 vcc vdd gnd cml2cmos
Xeighth d4 d8 d8b vdd gnd tspc_div2
Xsixteenth d8 fb fbb vdd gnd tspc_div2

* wire loads
XCd2p d2p gnd cparasitic c=8f
XCd2n d2n gnd cparasitic c=8f
XCd4p d4p gnd cparasitic c=8f
XCd4n d4n gnd cparasitic c=8f
XCd4 d4 gnd cparasitic c=5f
XCd8 d8 gnd cparasitic c=5f

.ends divider_main
