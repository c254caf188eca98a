* reference side, pfd, pump and filter, reference and fb low
Vvmid vmid 0 {vmid_hold}
Vhold vctrl 0 {vhold}
Iicp vcc icp {i_icp}
Vref refsource 0 0
Rref refsource ref 50
Rcut_fb fb 0 1k
Vcp_en cp_en 0 {pump*vdd}
Rpreset preset 0 1k

Xrefbuf1 refb ref vdd 0 sg13g2_inv_2
Xrefbuf2 refin refb vdd 0 sg13g2_inv_4
XCw_ref refin 0 cparasitic c=15f
Xfbbuf1 fbb fb vdd 0 sg13g2_inv_2
Xfbbuf2 fbin fbb vdd 0 sg13g2_inv_4
XCw_fb fbin 0 cparasitic c=15f
Xpfd refin fbin up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cp_en vctrl icp vcc vdd 0 cp
Xfilter vctrl vmid preset vcc vdd 0 loop_filter
Xrefdiv refin clk vdd 0 refdiv

* with the pump enabled Newton lost icp at ff_cold's upper probe, so it starts on the pump's diode
.nodeset v(icp)={icp_pin}
