.subckt divider_mode ph3p ph3n phmid mode mode_en iref_mode0 iref_mode1 iref_mode2 vcc vdd gnd

* ph3p is counted single-ended against the replica mid-level
Xhalf ph3p phmid d2p d2n iref_mode0 vcc gnd cml_div2
Xquarter d2p d2n d4p d4n iref_mode1 vcc gnd cml_div2
Xconvert d4p d4n d4 mode_en iref_mode2 vcc vdd gnd cml2cmos
Xeighth d4 d8 d8b vdd gnd tspc_div2
Xsixteenth d8 mode modeb vdd gnd tspc_div2

* ph3n dummy
XQdummy vcc ph3n ph3n gnd npn13G2 Nx=1 ; base-collector load of the input follower that ph3p sees

* wire loads
XCd2p d2p gnd cparasitic c=8f
XCd2n d2n gnd cparasitic c=8f
XCd4p d4p gnd cparasitic c=8f
XCd4n d4n gnd cparasitic c=8f
XCd4 d4 gnd cparasitic c=5f
XCd8 d8 gnd cparasitic c=5f

.ends divider_mode
