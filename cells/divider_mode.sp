.subckt divider_mode mode_in phmid mode mode_en iref_mode0 iref_mode1 iref_mode2 vcc vdd gnd

* mode_in, a follower on one ring node, is counted against the matched follower of the mid-level
Xhalf mode_in phmid d2p d2n iref_mode0 vcc gnd cml_div2_direct
Xquarter d2p d2n d4p d4n iref_mode1 vcc gnd cml_div2
Xconvert d4p d4n d4 mode_en iref_mode2 vcc vdd gnd cml2cmos
Xeighth d4 d8 d8b vdd gnd tspc_div2
Xsixteenth d8 mode modeb vdd gnd tspc_div2

* wire loads
XCd2p d2p gnd cparasitic c=8f
XCd2n d2n gnd cparasitic c=8f
XCd4p d4p gnd cparasitic c=8f
XCd4n d4n gnd cparasitic c=8f
XCd4 d4 gnd cparasitic c=5f
XCd8 d8 gnd cparasitic c=5f

.ends divider_mode

.subckt cml_div2_direct inp inn outp outn ibias vcc gnd

* Clock pair straight on its inputs, which must already sit one Vbe below a ring node. A second shift
* would put the tails in saturation at -40 C and 2.375 V.

* bias reference and tail mirrors
XQref ibias ibias eref gnd npn13G2 Nx=1
XRref eref gnd gnd rppd w=1u l=4.5u ; 1.25 k, 0.1 V at 80 uA
XQtm mtail ibias etm gnd npn13G2 Nx=5 ; 0.4 mA, Vce 0.43 V at ss, -40 C and 2.375 V
XRtm etm gnd gnd rppd w=2u l=1.65u ; 250 ohm, same drop as the reference
XQts stail ibias ets gnd npn13G2 Nx=5
XRts ets gnd gnd rppd w=2u l=1.65u

* master latch, tracks while inp is high
XQm1 mn outn mtrack gnd npn13G2 Nx=1
XQm2 mp outp mtrack gnd npn13G2 Nx=1
XQm3 mn mp mhold gnd npn13G2 Nx=1
XQm4 mp mn mhold gnd npn13G2 Nx=1
XQm5 mtrack inp mtail gnd npn13G2 Nx=1
XQm6 mhold inn mtail gnd npn13G2 Nx=1
XRmp vcc mp gnd rppd w=1u l=2.9u ; 800 ohm, 0.32 V at 0.4 mA
XRmn vcc mn gnd rppd w=1u l=2.9u

* slave latch, tracks while inn is high
XQs1 outn mp strack gnd npn13G2 Nx=1
XQs2 outp mn strack gnd npn13G2 Nx=1
XQs3 outn outp shold gnd npn13G2 Nx=1
XQs4 outp outn shold gnd npn13G2 Nx=1
XQs5 strack inn stail gnd npn13G2 Nx=1
XQs6 shold inp stail gnd npn13G2 Nx=1
XRsp vcc outp gnd rppd w=1u l=2.9u
XRsn vcc outn gnd rppd w=1u l=2.9u

* wire loads
XCmp mp gnd cparasitic c=6f
XCmn mn gnd cparasitic c=6f
XCsp outp gnd cparasitic c=6f
XCsn outn gnd cparasitic c=6f
XCmt mtail gnd cparasitic c=2f
XCst stail gnd cparasitic c=2f

.ends cml_div2_direct

.subckt cml_div2_dummy inp inn vcc gnd

* the input followers of a cml_div2, for a tap that drives no divider
XQfp vcc inp ep gnd npn13G2 Nx=1
XQfn vcc inn en gnd npn13G2 Nx=1
XRp ep gnd gnd rppd w=0.5u l=29u ; 15 k sinks the 0.1 mA of a cml_div2 follower at tt, no bias pin needed
XRn en gnd gnd rppd w=0.5u l=29u
XCp ep gnd cparasitic c=4f
XCn en gnd cparasitic c=4f

.ends cml_div2_dummy
