* reference side, pfd, pump and filter, reference low and fb at the dividers' level
Vvmid vmid 0 {vmid_hold}
Vhold vctrl 0 {vhold}
Iicp vcc icp {i_icp}
Vref refsource 0 0
Rref refsource ref 50
Vcut_fb fb_level 0 {fb_level}
Rcut_fb fb fb_level 1k
Vcp_en cp_en 0 {pump*vdd}
Rpreset preset 0 1k

Xrefbuf1 refb ref vdd 0 sg13g2_inv_2
Xrefbuf2 refin refb vdd 0 sg13g2_inv_4
XCw_ref refin 0 cparasitic c=15f
Xpfd refin fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cp_en vctrl icp vcc vdd 0 cp
Xfilter vctrl vmid preset vcc vdd 0 loop_filter
Xrefdiv refin clk vdd 0 refdiv

* With fb high the fb flip-flop is bistable in an operating point. It is started with both flip-flops
* clear, as after a reset, so that the run does not begin inside a down pulse.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0
